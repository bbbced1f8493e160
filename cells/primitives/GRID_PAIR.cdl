* GRID_PAIR: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_PAIR VSS VDD side_least_S side_least_DA side_least_DB side_least_GA side_least_GB side_odd_pmos_S side_odd_pmos_DA side_odd_pmos_DB side_odd_pmos_GA side_odd_pmos_GB abba_S abba_DA abba_DB abba_GA abba_GB abba_dummies_S abba_dummies_DA abba_dummies_DB abba_dummies_GA abba_dummies_GB rows_S rows_DA rows_DB rows_GA rows_GB rows_pmos_long_S rows_pmos_long_DA rows_pmos_long_DB rows_pmos_long_GA rows_pmos_long_GB metal1_S metal1_DA metal1_DB metal1_GA metal1_GB metal1_pmos_dummies_S metal1_pmos_dummies_DA metal1_pmos_dummies_DB metal1_pmos_dummies_GA metal1_pmos_dummies_GB poly_least_S poly_least_DA poly_least_DB poly_least_GA poly_least_GB poly_dummies_S poly_dummies_DA poly_dummies_DB poly_dummies_GA poly_dummies_GB poly_pmos_S poly_pmos_DA poly_pmos_DB poly_pmos_GA poly_pmos_GB source_on_bulk_DA source_on_bulk_DB source_on_bulk_GA source_on_bulk_GB source_on_bulk_pmos_DA source_on_bulk_pmos_DB source_on_bulk_pmos_GA source_on_bulk_pmos_GB
* side_least
Mside_least_a side_least_DA side_least_GA side_least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
Mside_least_b side_least_DB side_least_GB side_least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
* side_odd_pmos
Mside_odd_pmos_a side_odd_pmos_DA side_odd_pmos_GA side_odd_pmos_S VDD sg13_lv_pmos m=1 w=1.500u l=0.130u ng=3
Mside_odd_pmos_b side_odd_pmos_DB side_odd_pmos_GB side_odd_pmos_S VDD sg13_lv_pmos m=1 w=1.500u l=0.130u ng=3
* abba
Mabba_a abba_DA abba_GA abba_S VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
Mabba_b abba_DB abba_GB abba_S VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
* abba_dummies
Mabba_dummies_a abba_dummies_DA abba_dummies_GA abba_dummies_S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
Mabba_dummies_b abba_dummies_DB abba_dummies_GB abba_dummies_S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
* rows
Mrows_a rows_DA rows_GA rows_S VSS sg13_lv_nmos m=1 w=2.000u l=0.500u ng=2
Mrows_b rows_DB rows_GB rows_S VSS sg13_lv_nmos m=1 w=2.000u l=0.500u ng=2
* rows_pmos_long
Mrows_pmos_long_a rows_pmos_long_DA rows_pmos_long_GA rows_pmos_long_S VDD sg13_lv_pmos m=1 w=3.840u l=2.000u ng=4
Mrows_pmos_long_b rows_pmos_long_DB rows_pmos_long_GB rows_pmos_long_S VDD sg13_lv_pmos m=1 w=3.840u l=2.000u ng=4
* metal1
Mmetal1_a metal1_DA metal1_GA metal1_S VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
Mmetal1_b metal1_DB metal1_GB metal1_S VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
* metal1_pmos_dummies
Mmetal1_pmos_dummies_a metal1_pmos_dummies_DA metal1_pmos_dummies_GA metal1_pmos_dummies_S VDD sg13_lv_pmos m=1 w=2.000u l=0.300u ng=2
Mmetal1_pmos_dummies_b metal1_pmos_dummies_DB metal1_pmos_dummies_GB metal1_pmos_dummies_S VDD sg13_lv_pmos m=1 w=2.000u l=0.300u ng=2
* poly_least
Mpoly_least_a poly_least_DA poly_least_GA poly_least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
Mpoly_least_b poly_least_DB poly_least_GB poly_least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
* poly_dummies
Mpoly_dummies_a poly_dummies_DA poly_dummies_GA poly_dummies_S VSS sg13_lv_nmos m=1 w=1.500u l=0.500u ng=3
Mpoly_dummies_b poly_dummies_DB poly_dummies_GB poly_dummies_S VSS sg13_lv_nmos m=1 w=1.500u l=0.500u ng=3
* poly_pmos
Mpoly_pmos_a poly_pmos_DA poly_pmos_GA poly_pmos_S VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=2
Mpoly_pmos_b poly_pmos_DB poly_pmos_GB poly_pmos_S VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=2
* source_on_bulk
Msource_on_bulk_a source_on_bulk_DA source_on_bulk_GA VSS VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
Msource_on_bulk_b source_on_bulk_DB source_on_bulk_GB VSS VSS sg13_lv_nmos m=1 w=1.000u l=0.130u ng=2
* source_on_bulk_pmos
Msource_on_bulk_pmos_a source_on_bulk_pmos_DA source_on_bulk_pmos_GA VDD VDD sg13_lv_pmos m=1 w=2.000u l=0.130u ng=4
Msource_on_bulk_pmos_b source_on_bulk_pmos_DB source_on_bulk_pmos_GB VDD VDD sg13_lv_pmos m=1 w=2.000u l=0.130u ng=4
.ENDS
