* CML_BIAS: VBN from IREF, VBP from a replica loop, VBPT from a PMOS diode
* IREF = 25 uA sets VBN. A current-mirror OTA drives VBP until the replica half buffer drops what
* 25 uA drops across 16 kOhm of rppd. VBPT is a PMOS diode fed from VBN.
.SUBCKT CML_BIAS IREF VBN VBP VBPT VDD VSS
*.PININFO IREF:I VBN:O VBP:O VBPT:O VDD:B VSS:B
* VBN diode of four tail units, and the filter from its gate to VBN
MN1 IREF IREF VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4
XR1 IREF VBN VDD rhigh w=0.50u l=3.95u
* replica half buffer: the CML_BUF_X1 pair device with its gate at VDD, load and tail
MN2 ROUT VDD RTAIL VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
XR2 ROUT RMID VDD rhigh w=0.50u l=3.95u
XR3 RMID VDD VDD rhigh w=0.50u l=3.95u
MP1 ROUT VBP VDD VDD sg13_lv_pmos m=1 w=0.80u l=300.00n ng=1
MN3 RTAIL VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4
* reference VDD - 25 uA x 16 kOhm of rppd over the replica's stack
XR4 REF RREF VDD rppd w=0.50u l=15.50u
XR5 RREF VDD VDD rppd w=0.50u l=15.50u
MN4 REF VDD FTAIL VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
MN5 FTAIL VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4
* current-mirror OTA: ROUT above REF pulls VBP up
MN6 D1 REF OTAIL VSS sg13_lv_nmos m=1 w=1.92u l=1.00u ng=2
MN7 D2 ROUT OTAIL VSS sg13_lv_nmos m=1 w=1.92u l=1.00u ng=2
MP2 D1 D1 VDD VDD sg13_lv_pmos m=1 w=2.00u l=1.00u ng=2
MP3 D2 D2 VDD VDD sg13_lv_pmos m=1 w=2.00u l=1.00u ng=2
MP4 N1 D1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=1.00u ng=1
MP5 VBP D2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=1.00u ng=1
MN9 N1 N1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=4.00u ng=1
MN10 VBP N1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=4.00u ng=1
MN8 OTAIL VBN VSS VSS sg13_lv_nmos m=1 w=0.96u l=2.00u ng=1
* VBPT: a VBN copy of four tail units into a PMOS diode of four PMOS tail units
MN11 VBPT VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4
MP6 VBPT VBPT VDD VDD sg13_lv_pmos m=1 w=3.84u l=2.00u ng=4
* decoupling
MP7 VDD VBP VDD VDD sg13_lv_pmos m=1 w=6.56u l=4.12u ng=8
MN12 VSS VBN VSS VSS sg13_lv_nmos m=1 w=4.80u l=4.50u ng=5
MP8 VDD VBPT VDD VDD sg13_lv_pmos m=1 w=2.48u l=3.63u ng=2
.ENDS
