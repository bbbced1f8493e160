CML_BUF_X1 delay at the pair crossing and at the single-ended midpoint with ideal CML_BIAS

* The runner writes corner.inc (model corners, .temp, supply, the stated
* levels and their midpoint below VDD) and CML_BUF_X1.spice (the CDL with
* its M instances renamed X), and copies fixture.sp beside this deck in each
* run folder.
.include corner.inc
.include CML_BUF_X1.spice
.include fixture.sp

* input ramps, full 0 to 100 % transition
.param transition=50p
.param rise_start=1n
.param fall_start=8n

* supplies
Vsupply vdd 0 {supply}
Vbias_supply bias_vdd 0 {supply}

* ideal CML_BIAS on its own supply
Xbias vbn vbp vbpt bias_vdd 0 BIAS_FIXTURE

* midpoint of the stated swing, for the control section
.csparam threshold={supply-midpoint_below}

* differential ramp between the weakest legal levels, A = 0 then 1 then 0
Va_p ap 0 pwl(0 {supply-zero_below} {rise_start} {supply-zero_below} {rise_start+transition} {supply-one_below}
+ {fall_start} {supply-one_below} {fall_start+transition} {supply-zero_below})
Va_n an 0 pwl(0 {supply-one_below} {rise_start} {supply-one_below} {rise_start+transition} {supply-zero_below}
+ {fall_start} {supply-zero_below} {fall_start+transition} {supply-one_below})

* buffer with 5 fF on each output
Vcell_supply cell_vdd 0 {supply}
Xcell ap an yp yn vbn vbp vbpt cell_vdd 0 CML_BUF_X1
Cload_p yp 0 5f
Cload_n yn 0 5f

.control
op

* bias
let vdd = v(vdd)
let vbn = v(vbn)
let vbp = v(vbp)
let vreplica = v(xbias.rout)
let vreference = v(xbias.ref)
print vdd vbn vbp vreplica vreference

tran 1p 15n 0 1p

* bias held during the transient
meas tran vbn_min min v(vbn)
meas tran vbn_max max v(vbn)
meas tran vbp_min min v(vbp)
meas tran vbp_max max v(vbp)
let vbn_drift = vbn_max-vbn_min
let vbp_drift = vbp_max-vbp_min
print vbn_drift vbp_drift

* settled levels 50 ps before each event and at the end
meas tran yp_low find v(yp) at=0.95n
meas tran yn_high find v(yn) at=0.95n
meas tran yp_high find v(yp) at=7.95n
meas tran yn_low find v(yn) at=7.95n
meas tran yp_low_end find v(yp) at=14.95n
meas tran yn_high_end find v(yn) at=14.95n

* A goes to 1, so Y_P rises and Y_N falls
meas tran t_input_a1 when v(ap)=v(an) rise=1
meas tran t_cross_a1 when v(yp)=v(yn) rise=1
meas tran v_cross_a1 find v(yp) when v(yp)=v(yn) rise=1
meas tran t_fall50_a1 when v(yn)=threshold fall=1
meas tran t_rise50_a1 when v(yp)=threshold rise=1

* A goes to 0, so Y_P falls and Y_N rises
meas tran t_input_a0 when v(ap)=v(an) fall=1
meas tran t_cross_a0 when v(yp)=v(yn) fall=1
meas tran v_cross_a0 find v(yp) when v(yp)=v(yn) fall=1
meas tran t_fall50_a0 when v(yp)=threshold fall=1
meas tran t_rise50_a0 when v(yn)=threshold rise=1
.endc

.end
