* GRID_RESISTOR: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_RESISTOR VSS rhigh_least_1 rhigh_least_2 rhigh_long_1 rhigh_long_2
* rhigh_least
XRrhigh_least rhigh_least_1 rhigh_least_2 VSS rhigh w=0.500u l=0.500u
* rhigh_long
XRrhigh_long rhigh_long_1 rhigh_long_2 VSS rhigh w=0.500u l=8.000u
.ENDS
