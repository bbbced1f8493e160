# Power grid of cml_block
# the global connections of VDD and VSS were made before the cells were marked dont_touch
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# pdngen draws a follow-pin rail for every row as if it were single height, with VSS at the bottom
# of an R0 row, so it would put VDD on the VSS rail at the top of a CMLSite row; the CMLSite rows
# step aside while the grid is drawn and come back in pdn_rows.tcl
set ::cml_rows {}
foreach row [[ord::get_db_block] getRows] {
  if {[[$row getSite] getName] eq "CMLSite"} {
    lappend ::cml_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}

# rails on the kit rows and a ring around the core
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {1.0} -spacings {0.6} -core_offsets {0.84}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
