Ratio error of every mirror point, written by make grid from cells/primitives/grid.toml

Vvdd vdd 0 {vdd}
Ileast vdd least_g 1.5000u
Eleast least_x 0 least_g 0 1
Vleast least_x least_d 0
Iratio_two vdd ratio_two_g 9.6000u
Eratio_two ratio_two_x 0 ratio_two_g 0 1
Vratio_two ratio_two_x ratio_two_d 0
Iratio_four vdd ratio_four_g 9.6000u
Eratio_four ratio_four_x 0 ratio_four_g 0 1
Vratio_four ratio_four_x ratio_four_d 0
Idiode_b vdd diode_b_g 28.8000u
Ediode_b diode_b_x 0 diode_b_g 0 1
Vdiode_b diode_b_x diode_b_d 0
Ipmos pmos_g 0 10.0000u
Epmos pmos_x 0 pmos_g 0 1
Vpmos pmos_x pmos_d 0
Isource_on_bulk vdd source_on_bulk_g 9.6000u
Esource_on_bulk source_on_bulk_x 0 source_on_bulk_g 0 1
Vsource_on_bulk source_on_bulk_x source_on_bulk_d 0
Xgrid 0 vdd 0 least_g least_d 0 ratio_two_g ratio_two_d 0 ratio_four_g ratio_four_d 0 diode_b_g diode_b_d vdd pmos_g pmos_d source_on_bulk_g source_on_bulk_d GRID_MIRROR

.control
op
echo mirror_points = 6
let least_ratio_error_pct = 100*(1*i(Vleast)/(1*1.5000e-6) - 1)
print least_ratio_error_pct
let ratio_two_ratio_error_pct = 100*(1*i(Vratio_two)/(2*9.6000e-6) - 1)
print ratio_two_ratio_error_pct
let ratio_four_ratio_error_pct = 100*(1*i(Vratio_four)/(4*9.6000e-6) - 1)
print ratio_four_ratio_error_pct
let diode_b_ratio_error_pct = 100*(1*i(Vdiode_b)/(0.666667*28.8000e-6) - 1)
print diode_b_ratio_error_pct
let pmos_ratio_error_pct = 100*(-1*i(Vpmos)/(3*10.0000e-6) - 1)
print pmos_ratio_error_pct
let source_on_bulk_ratio_error_pct = 100*(1*i(Vsource_on_bulk)/(2*9.6000e-6) - 1)
print source_on_bulk_ratio_error_pct
.endc

.end
