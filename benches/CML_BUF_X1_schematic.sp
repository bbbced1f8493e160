CML_BUF_X1 schematic levels and swing with ideal CML_BIAS

* The runner writes corner.inc (model corners, .temp and supply) and
* CML_BUF_X1.spice (the CDL with its M instances renamed X, because the
* kit's MOS models are subcircuits), and copies fixture.sp beside this deck
* in each run folder.
.include corner.inc
.include CML_BUF_X1.spice
.include fixture.sp

* supplies
Vsupply vdd 0 {supply}
Vbias_supply bias_vdd 0 {supply}

* ideal CML_BIAS on its own supply
Xbias vbn vbp vbpt bias_vdd 0 BIAS_FIXTURE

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

* the same with 0.5 uA fed into Y_N past its load, for the load's incremental resistance
Vprobe_supply probe_vdd 0 {supply}
Vprobe_p probe_ap 0 {supply}
Vprobe_n probe_an 0 {supply-0.40}
Iprobe probe_vdd probe_yn 0.5u
Xprobe probe_ap probe_an probe_yp probe_yn vbn vbp vbpt probe_vdd 0 CML_BUF_X1

.control
op

* bias
let vdd = v(vdd)
let vbn = v(vbn)
let vbp = v(vbp)
let vreplica = v(xbias.rout)
let vreference = v(xbias.ref)
print vdd vbn vbp vreplica vreference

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

* Y_N's load at the low level with full inputs, where it carries the supply current
let load_r_kohm = 1e-3*(v(full_vdd)-v(full_yn))/(-i(Vfull_supply))
let load_rinc_kohm = 1e-3*(v(probe_yn)-v(full_yn))/0.5e-6
let load_ratio = load_rinc_kohm/load_r_kohm
print load_r_kohm load_rinc_kohm load_ratio
.endc

.end
