CML_BUF_X1 biased by CML_BIAS: swing, tail current and levels

* CML_BIAS on a supply of its own, fed with IREF = 25 uA
Vbias_supply bias_vdd 0 {vdd}
Iref bias_vdd iref 25u
Xbias iref vbn vbp vbpt bias_vdd 0 CML_BIAS

* A = 1 with full inputs, for eq. 1 and the tail current
Vfull_supply full_vdd 0 {vdd}
Vfull_ground full_vss 0 0
Vfull_p full_a_p 0 {vdd}
Vfull_n full_a_n 0 {vdd-0.4}
Xfull full_a_p full_a_n full_y_p full_y_n vbn vbp vbpt full_vdd full_vss CML_BUF_X1

* A = 1 at the weakest legal levels
Vone_supply one_vdd 0 {vdd}
Vone_p one_a_p 0 {vdd-0.05}
Vone_n one_a_n 0 {vdd-0.3}
Xone one_a_p one_a_n one_y_p one_y_n vbn vbp vbpt one_vdd 0 CML_BUF_X1

* A = 0 at the weakest legal levels
Vzero_supply zero_vdd 0 {vdd}
Vzero_p zero_a_p 0 {vdd-0.3}
Vzero_n zero_a_n 0 {vdd-0.05}
Xzero zero_a_p zero_a_n zero_y_p zero_y_n vbn vbp vbpt zero_vdd 0 CML_BUF_X1

.control
op

* eq. 1: differential swing and tail current with full inputs
let vsw_mv = 2000*(v(full_y_p)-v(full_y_n))
let iss_ua = 1e6*i(Vfull_ground)

* the highest 0 and the lowest 1 of both states, below VDD
let zeros = vector(2)
let zeros[0] = v(one_vdd)-v(one_y_n)
let zeros[1] = v(zero_vdd)-v(zero_y_p)
let ones = vector(2)
let ones[0] = v(one_vdd)-v(one_y_p)
let ones[1] = v(zero_vdd)-v(zero_y_n)
let zero_below_vdd_mv = 1000*vecmin(zeros)
let one_below_vdd_mv = 1000*vecmax(ones)

* bias voltages, for the record
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbpt_v = v(vbpt)
print vsw_mv iss_ua zero_below_vdd_mv one_below_vdd_mv vbn_v vbp_v vbpt_v
.endc

.end
