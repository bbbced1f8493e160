CML_BUF_X1 schematic levels and swing with ideal CML_BIAS

* The runner writes corner.inc (model corner, .temp, supply and drop) and
* CML_BUF_X1.spice (the CDL with its M instances renamed X, because the
* kit's MOS models are subcircuits) beside this deck in each run folder.
.include corner.inc
.include CML_BUF_X1.spice

* supplies
Vsupply vdd 0 {supply}
Vhigh high 0 {supply-0.05}

* VBN from 25 uA into a diode of the tail's size
Ireference vdd vbn 25u
Xdiode vbn vbn 0 0 sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4

* VBP from a replica half buffer
Xreplica_pair rout high rtail 0 sg13_lv_nmos m=1 w=1.92u l=130.00n ng=2
Xreplica_load rout vbp vdd vdd sg13_lv_pmos m=1 w=1.24u l=300.00n ng=1
Xreplica_tail rtail vbn 0 0 sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4

* The loop gain of 1200 V/V holds the replica output within a millivolt of
* VDD - drop. The operating point needs gmin stepping to converge with it.
Bloop vbp 0 v='0.6+0.6*tanh(2000*(v(rout)-(v(vdd)-drop)))'

* VBPT unused
Vvbpt vbpt 0 0

* buffer at A = 1, weakest inputs
Vone_supply one_vdd 0 {supply}
Vone_ground one_vss 0 0
Vone_p one_ap 0 {supply-0.05}
Vone_n one_an 0 {supply-0.30}
Xone one_ap one_an one_yp one_yn vbn vbp vbpt one_vdd one_vss CML_BUF_X1

* buffer at A = 0, weakest inputs
Vzero_supply zero_vdd 0 {supply}
Vzero_ground zero_vss 0 0
Vzero_p zero_ap 0 {supply-0.30}
Vzero_n zero_an 0 {supply-0.05}
Xzero zero_ap zero_an zero_yp zero_yn vbn vbp vbpt zero_vdd zero_vss CML_BUF_X1

* buffer at A = 1, full inputs
Vfull_supply full_vdd 0 {supply}
Vfull_ground full_vss 0 0
Vfull_p full_ap 0 {supply}
Vfull_n full_an 0 {supply-0.40}
Xfull full_ap full_an full_yp full_yn vbn vbp vbpt full_vdd full_vss CML_BUF_X1

.control
op

* bias
let vdd = v(vdd)
let vbn = v(vbn)
let vbp = v(vbp)
let vreplica = v(rout)
print vdd vbn vbp vreplica

* levels at A = 1 and A = 0
let yp_a1 = v(one_yp)
let yn_a1 = v(one_yn)
let yp_a0 = v(zero_yp)
let yn_a0 = v(zero_yn)
print yp_a1 yn_a1 yp_a0 yn_a0

* currents at A = 1
let itail_ua = 1e6*i(Vone_ground)
let idd_ua = -1e6*i(Vone_supply)
print itail_ua idd_ua

* swing with full inputs
let vsw_mv = 2000*(v(full_yp)-v(full_yn))
print vsw_mv
.endc

.end
