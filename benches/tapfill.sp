CML_TAPFILL supply leakage

* supply
Vsupply vdd 0 {vdd}
Xfill vdd 0 CML_TAPFILL

.control
op
let leakage_pw = -1e12*v(vdd)*i(Vsupply)
print leakage_pw
.endc

.end
