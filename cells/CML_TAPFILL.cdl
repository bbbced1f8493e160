* CML_TAPFILL: rails, substrate and well taps, no devices
.SUBCKT CML_TAPFILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
