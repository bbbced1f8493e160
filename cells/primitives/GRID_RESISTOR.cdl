* GRID_RESISTOR: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_RESISTOR VSS rhigh_least_1 rhigh_least_2 rhigh_long_1 rhigh_long_2 rppd_least_1 rppd_least_2 rppd_long_1 rppd_long_2 rhigh_wide_1 rhigh_wide_2
* rhigh_least
XRrhigh_least rhigh_least_1 rhigh_least_2 VSS rhigh w=0.500u l=0.500u
* rhigh_long
XRrhigh_long rhigh_long_1 rhigh_long_2 VSS rhigh w=0.500u l=8.000u
* rppd_least
XRrppd_least rppd_least_1 rppd_least_2 VSS rppd w=0.500u l=0.500u
* rppd_long
XRrppd_long rppd_long_1 rppd_long_2 VSS rppd w=0.500u l=31.240u
* rhigh_wide
XRrhigh_wide rhigh_wide_1 rhigh_wide_2 VSS rhigh w=1.000u l=2.000u
.ENDS
