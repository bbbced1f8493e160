* Ideal bias fixture

* Stands for CML_BIAS fed by a 25 uA IREF. Give it a supply node of its own,
* so that a measured cell supply carries the cell alone. A fixture built on
* the drawn CML_BIAS keeps these ports and holds its IREF inside.
.subckt BIAS_FIXTURE VBN VBP VBPT VDD VSS

* VBN from 25 uA into four tail units
Iref VDD VBN 25u
Xdiode VBN VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4

* replica half buffer with its input at VDD - 0.05 V
Vhigh VDD high 0.05
Xreplica_pair rout high rtail VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
Xreplica_resistor1 rout rmid VDD rhigh w=0.50u l=3.95u
Xreplica_resistor2 rmid VDD VDD rhigh w=0.50u l=3.95u
Xreplica_load rout VBP VDD VDD sg13_lv_pmos m=1 w=0.80u l=300.00n ng=1
Xreplica_tail rtail VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4

* reference VDD - I_SS R: 16 kOhm of rppd at res_typ and 25 C over the same stack
Xreference ref VDD VSS rppd w=0.50u l=31.24u
Xreference_pair ref high reftail VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=2
Xreference_tail reftail VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4

* The loop gain of about 1000 V/V holds the replica output within a
* millivolt of the reference. The operating point needs gmin stepping to
* converge with it.
Bloop loop VSS v='0.5*v(VDD,VSS)*(1+tanh(2000*v(rout,ref)))'

* Without dynamics the loop rings rail to rail once a cell kicks VBN, so it
* drives VBP through a 16 kHz low-pass, and VBN and VBP carry the
* decoupling of CML_BIAS. Neither changes the operating point.
Rloop loop VBP 1meg
Cvbp VBP VSS 10p
Cvbn VBN VSS 10p

* No library cell has a PMOS tail yet, so no unit exists to copy into a
* VBPT diode. VBPT is held at VDD, which turns every PMOS tail off, so a
* p-type cell on this fixture fails instead of passing at a guessed current.
Vvbpt VDD VBPT 0
.ends BIAS_FIXTURE
