Extracted resistance of every resistor point against the kit's model, written by make grid from cells/primitives/grid.toml

Vvdd vdd 0 {vdd}
Vrhigh_least rhigh_least_1 0 0.1
Vrefrhigh_least rhigh_least_ref 0 0.1
Xrefrhigh_least rhigh_least_ref 0 0 rhigh w=0.500u l=0.500u
Vrhigh_long rhigh_long_1 0 0.1
Vrefrhigh_long rhigh_long_ref 0 0.1
Xrefrhigh_long rhigh_long_ref 0 0 rhigh w=0.500u l=8.000u
Vrppd_least rppd_least_1 0 0.1
Vrefrppd_least rppd_least_ref 0 0.1
Xrefrppd_least rppd_least_ref 0 0 rppd w=0.500u l=0.500u
Vrppd_long rppd_long_1 0 0.1
Vrefrppd_long rppd_long_ref 0 0.1
Xrefrppd_long rppd_long_ref 0 0 rppd w=0.500u l=31.240u
Vrhigh_wide rhigh_wide_1 0 0.1
Vrefrhigh_wide rhigh_wide_ref 0 0.1
Xrefrhigh_wide rhigh_wide_ref 0 0 rhigh w=1.000u l=2.000u
Xgrid 0 rhigh_least_1 0 rhigh_long_1 0 rppd_least_1 0 rppd_long_1 0 rhigh_wide_1 0 GRID_RESISTOR

.control
op
echo resistor_points = 5
let rhigh_least_resistance_error_pct = 100*(i(Vrefrhigh_least)/i(Vrhigh_least) - 1)
print rhigh_least_resistance_error_pct
let rhigh_long_resistance_error_pct = 100*(i(Vrefrhigh_long)/i(Vrhigh_long) - 1)
print rhigh_long_resistance_error_pct
let rppd_least_resistance_error_pct = 100*(i(Vrefrppd_least)/i(Vrppd_least) - 1)
print rppd_least_resistance_error_pct
let rppd_long_resistance_error_pct = 100*(i(Vrefrppd_long)/i(Vrppd_long) - 1)
print rppd_long_resistance_error_pct
let rhigh_wide_resistance_error_pct = 100*(i(Vrefrhigh_wide)/i(Vrhigh_wide) - 1)
print rhigh_wide_resistance_error_pct
.endc

.end
