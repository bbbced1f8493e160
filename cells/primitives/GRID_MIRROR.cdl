* GRID_MIRROR: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_MIRROR VSS VDD least_S least_G least_D ratio_two_S ratio_two_G ratio_two_D ratio_four_S ratio_four_G ratio_four_D diode_b_S diode_b_G diode_b_D pmos_S pmos_G pmos_D source_on_bulk_G source_on_bulk_D
* least
Mleast_a least_G least_G least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
Mleast_b least_D least_G least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
* ratio_two
Mratio_two_a ratio_two_G ratio_two_G ratio_two_S VSS sg13_lv_nmos m=1 w=0.960u l=2.000u ng=1
Mratio_two_b ratio_two_D ratio_two_G ratio_two_S VSS sg13_lv_nmos m=1 w=1.920u l=2.000u ng=2
* ratio_four
Mratio_four_a ratio_four_G ratio_four_G ratio_four_S VSS sg13_lv_nmos m=1 w=0.960u l=2.000u ng=1
Mratio_four_b ratio_four_D ratio_four_G ratio_four_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* diode_b
Mdiode_b_a diode_b_D diode_b_G diode_b_S VSS sg13_lv_nmos m=1 w=1.920u l=1.000u ng=2
Mdiode_b_b diode_b_G diode_b_G diode_b_S VSS sg13_lv_nmos m=1 w=2.880u l=1.000u ng=3
* pmos
Mpmos_a pmos_G pmos_G pmos_S VDD sg13_lv_pmos m=1 w=1.000u l=0.500u ng=2
Mpmos_b pmos_D pmos_G pmos_S VDD sg13_lv_pmos m=1 w=3.000u l=0.500u ng=6
* source_on_bulk
Msource_on_bulk_a source_on_bulk_G source_on_bulk_G VSS VSS sg13_lv_nmos m=1 w=0.960u l=2.000u ng=1
Msource_on_bulk_b source_on_bulk_D source_on_bulk_G VSS VSS sg13_lv_nmos m=1 w=1.920u l=2.000u ng=2
.ENDS
