* GRID_TAIL: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_TAIL VSS VDD x1_S x1_D x1_G diode_S diode_D diode_G one_S one_D one_G odd_dummies_S odd_dummies_D odd_dummies_G pmos_S pmos_D pmos_G source_on_bulk_D source_on_bulk_G metal1_S metal1_D metal1_G metal1_pmos_dummies_S metal1_pmos_dummies_D metal1_pmos_dummies_G poly_dummies_S poly_dummies_D poly_dummies_G poly_pmos_S poly_pmos_D poly_pmos_G poly_on_bulk_D poly_on_bulk_G
* x1
Mx1 x1_D x1_G x1_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* diode
Mdiode diode_D diode_G diode_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* one
Mone one_D one_G one_S VSS sg13_lv_nmos m=1 w=0.960u l=2.000u ng=1
* odd_dummies
Modd_dummies odd_dummies_D odd_dummies_G odd_dummies_S VSS sg13_lv_nmos m=1 w=2.880u l=2.000u ng=3
* pmos
Mpmos pmos_D pmos_G pmos_S VDD sg13_lv_pmos m=1 w=1.920u l=2.000u ng=2
* source_on_bulk
Msource_on_bulk source_on_bulk_D source_on_bulk_G VSS VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* metal1
Mmetal1 metal1_D metal1_G metal1_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* metal1_pmos_dummies
Mmetal1_pmos_dummies metal1_pmos_dummies_D metal1_pmos_dummies_G metal1_pmos_dummies_S VDD sg13_lv_pmos m=1 w=1.920u l=2.000u ng=2
* poly_dummies
Mpoly_dummies poly_dummies_D poly_dummies_G poly_dummies_S VSS sg13_lv_nmos m=1 w=2.880u l=2.000u ng=3
* poly_pmos
Mpoly_pmos poly_pmos_D poly_pmos_G poly_pmos_S VDD sg13_lv_pmos m=1 w=2.880u l=2.000u ng=3
* poly_on_bulk
Mpoly_on_bulk poly_on_bulk_D poly_on_bulk_G VSS VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
.ENDS
