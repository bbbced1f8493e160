Tail copy of the X1 tail, written by make grid from cells/primitives/grid.toml

Vvdd vdd 0 {vdd}
Iref vdd vbn 25u
Vds drain 0 0.3
Xgrid 0 vdd 0 drain vbn 0 vbn vbn 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 0 vdd vdd vdd 0 0 0 vdd vdd vdd 0 0 GRID_TAIL

.control
op
let iss_low_ua = -1e6*i(Vds)
print iss_low_ua
alter Vds dc = 0.6
op
let iss_high_ua = -1e6*i(Vds)
print iss_high_ua
.endc

.end
