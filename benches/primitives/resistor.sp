Extracted resistance of every resistor point against the kit's model, written by make grid from cells/primitives/grid.toml

Vvdd vdd 0 {vdd}
Vrhigh_least rhigh_least_1 0 0.1
Vrefrhigh_least rhigh_least_ref 0 0.1
Xrefrhigh_least rhigh_least_ref 0 0 rhigh w=0.500u l=0.500u
Vrhigh_long rhigh_long_1 0 0.1
Vrefrhigh_long rhigh_long_ref 0 0.1
Xrefrhigh_long rhigh_long_ref 0 0 rhigh w=0.500u l=8.000u
Xgrid 0 rhigh_least_1 0 rhigh_long_1 0 GRID_RESISTOR

.control
op
echo resistor_points = 2
let rhigh_least_resistance_error_pct = 100*(i(Vrefrhigh_least)/i(Vrhigh_least) - 1)
print rhigh_least_resistance_error_pct
let rhigh_long_resistance_error_pct = 100*(i(Vrefrhigh_long)/i(Vrhigh_long) - 1)
print rhigh_long_resistance_error_pct
.endc

.end
