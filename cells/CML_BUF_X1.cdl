* CML_BUF_X1: MCML buffer, NMOS pair, loads of rhigh beside a PMOS on VBP, NMOS tail on VBN
* Y_P follows A_P. I_SS = 25 uA sets a 400 mV single-ended swing through the loads.
.SUBCKT CML_BUF_X1 A_P A_N Y_P Y_N VBN VBP VBPT VDD VSS
*.PININFO A_P:I A_N:I Y_P:O Y_N:O VBN:I VBP:I VBPT:I VDD:B VSS:B
* input pair
MN1 Y_N A_P TAIL VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MN2 Y_P A_N TAIL VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
* loads: two rhigh resistors in series carry most of I_SS, a PMOS on VBP the rest
XR1 Y_N Y_N_MID VDD rhigh w=0.50u l=3.95u
XR2 Y_N_MID VDD VDD rhigh w=0.50u l=3.95u
XR3 Y_P Y_P_MID VDD rhigh w=0.50u l=3.95u
XR4 Y_P_MID VDD VDD rhigh w=0.50u l=3.95u
MP1 Y_N VBP VDD VDD sg13_lv_pmos m=1 w=0.80u l=300.00n ng=1
MP2 Y_P VBP VDD VDD sg13_lv_pmos m=1 w=0.80u l=300.00n ng=1
* tail
MN3 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4
.ENDS
