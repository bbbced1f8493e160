CML_BUF_X1 crossing check at 0.02 ns input slew and 6 fF loads

* Liberty grid point, the 20-80 % input slew and the load on each output
.param input_slew=20p load=6f
.param ramp={input_slew/0.6}

* supplies
Vsupply vdd 0 {vdd}
Vbias_supply bias_vdd 0 {vdd}

* ideal CML_BIAS on its own supply
Xbias vbn vbp vbpt bias_vdd 0 BIAS_FIXTURE

* weakest legal input levels, one rising and one falling straight ramp
Va_p a_p 0 pwl(0 {vdd-0.3} 1n {vdd-0.3} {1n+ramp} {vdd-0.05}
+ 6n {vdd-0.05} {6n+ramp} {vdd-0.3})
Va_n a_n 0 pwl(0 {vdd-0.05} 1n {vdd-0.05} {1n+ramp} {vdd-0.3}
+ 6n {vdd-0.3} {6n+ramp} {vdd-0.05})

* cell under test and its loads
Xdut a_p a_n y_p y_n vbn vbp vbpt vdd 0 CML_BUF_X1
Cload_p y_p 0 {load}
Cload_n y_n 0 {load}

.control
tran 0.5p 11n 0 1p
let input = v(a_p) - v(a_n)
let output = v(y_p) - v(y_n)

* input slew as driven
meas tran input_slew_s trig input val=-0.15 rise=1 targ input val=0.15 rise=1

* settled output levels before and after each edge
meas tran low_before_rise find output at=1n
meas tran high_at_4n find output at=4n
meas tran high_before_fall find output at=6n
meas tran low_at_9n find output at=9n
meas tran low_at_end find output at=11n

* static supply current of the cell at A = 1 and A = 0
meas tran supply_a1 find i(vsupply) at=5n
meas tran supply_a0 find i(vsupply) at=10n

* Each level must have stopped moving before the next edge, because the
* slew thresholds are taken from these settled levels.
let rise_drift_uv = 1e6*(high_before_fall - high_at_4n)
let fall_drift_uv = 1e6*(low_at_end - low_at_9n)

* 20 and 80 % of each edge's own swing
let rise_20 = low_before_rise + 0.2*(high_before_fall - low_before_rise)
let rise_80 = low_before_rise + 0.8*(high_before_fall - low_before_rise)
let fall_20 = low_at_end + 0.2*(high_before_fall - low_at_end)
let fall_80 = low_at_end + 0.8*(high_before_fall - low_at_end)

* pair crossing to pair crossing
meas tran delay_rise_s trig input val=0 rise=1 targ output val=0 rise=1
meas tran delay_fall_s trig input val=0 fall=1 targ output val=0 fall=1

* differential slew
meas tran slew_rise_s trig output val=$&rise_20 rise=1 targ output val=$&rise_80 rise=1
meas tran slew_fall_s trig output val=$&fall_80 fall=1 targ output val=$&fall_20 fall=1

* figures in ps
let input_slew_ps = 1e12*input_slew_s
let delay_rise_ps = 1e12*delay_rise_s
let delay_fall_ps = 1e12*delay_fall_s
let slew_rise_ps = 1e12*slew_rise_s
let slew_fall_ps = 1e12*slew_fall_s
let swing_rise_mv = 1e3*(high_before_fall - low_before_rise)
let swing_fall_mv = 1e3*(high_before_fall - low_at_end)
print input_slew_ps delay_rise_ps delay_fall_ps slew_rise_ps slew_fall_ps
print swing_rise_mv swing_fall_mv rise_drift_uv fall_drift_uv
let static_power_a1_nw = -1e9*v(vdd)[0]*supply_a1
let static_power_a0_nw = -1e9*v(vdd)[0]*supply_a0
print static_power_a1_nw static_power_a0_nw
.endc

.end
