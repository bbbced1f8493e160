* GRID_MOS: written by make grid from cells/primitives/grid.toml, one group of devices for each point
.SUBCKT GRID_MOS VSS VDD least_S least_D least_G least_pmos_S least_pmos_D least_pmos_G long_S long_D long_G odd_S odd_D odd_G pmos_odd_S pmos_odd_D pmos_odd_G pmos_even_S pmos_even_D pmos_even_G first_contact_S first_contact_D first_contact_G dummies_S dummies_D dummies_G dummies_odd_S dummies_odd_D dummies_odd_G gates_below_S gates_below_D gates_below_G pmos_gates_below_S pmos_gates_below_D pmos_gates_below_G
* least
Mleast least_D least_G least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1
* least_pmos
Mleast_pmos least_pmos_D least_pmos_G least_pmos_S VDD sg13_lv_pmos m=1 w=0.150u l=0.130u ng=1
* long
Mlong long_D long_G long_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* odd
Modd odd_D odd_G odd_S VSS sg13_lv_nmos m=1 w=3.000u l=0.130u ng=3
* pmos_odd
Mpmos_odd pmos_odd_D pmos_odd_G pmos_odd_S VDD sg13_lv_pmos m=1 w=1.240u l=0.300u ng=1
* pmos_even
Mpmos_even pmos_even_D pmos_even_G pmos_even_S VDD sg13_lv_pmos m=1 w=2.480u l=0.300u ng=2
* first_contact
Mfirst_contact first_contact_D first_contact_G first_contact_S VSS sg13_lv_nmos m=1 w=1.920u l=0.130u ng=2
* dummies
Mdummies dummies_D dummies_G dummies_S VSS sg13_lv_nmos m=1 w=1.920u l=0.130u ng=2
* dummies_odd
Mdummies_odd dummies_odd_D dummies_odd_G dummies_odd_S VDD sg13_lv_pmos m=1 w=1.500u l=0.500u ng=3
* gates_below
Mgates_below gates_below_D gates_below_G gates_below_S VSS sg13_lv_nmos m=1 w=3.840u l=2.000u ng=4
* pmos_gates_below
Mpmos_gates_below pmos_gates_below_D pmos_gates_below_G pmos_gates_below_S VDD sg13_lv_pmos m=1 w=0.400u l=0.300u ng=1
.ENDS
