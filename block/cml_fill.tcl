# CML_TAPFILL in the free sites of the CMLSite rows
# DPL's filler_placement fills single-height rows only, so every CMLSite site that no cell covers
# takes a CML_TAPFILL here, after routing and before the kit's fill takes the remaining gaps

set block [ord::get_db_block]
set master [[ord::get_db] findMaster CML_TAPFILL]
set vdd [$block findNet VDD]
set vss [$block findNet VSS]
set count 0

foreach row [$block getRows] {
  set site [$row getSite]
  if {[$site getName] ne "CMLSite"} {
    continue
  }
  set row_box [$row getBBox]
  set x0 [$row_box xMin]
  set step [$site getWidth]
  set sites [$row getSiteCount]

  # mark the sites that a cell covers
  set taken [lrepeat $sites 0]
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[$box yMax] <= [$row_box yMin] || [$box yMin] >= [$row_box yMax]} {
      continue
    }
    set first [expr {max(0, ([$box xMin] - $x0) / $step)}]
    set last [expr {min($sites, ([$box xMax] - $x0 + $step - 1) / $step)}]
    for {set i $first} {$i < $last} {incr i} {
      lset taken $i 1
    }
  }

  # place a fill in each free site
  for {set i 0} {$i < $sites} {incr i} {
    if {[lindex $taken $i]} {
      continue
    }
    set inst [odb::dbInst_create $block $master "cml_fill_[$row getName]_$i"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x0 + $i * $step}] [$row_box yMin]
    $inst setPlacementStatus PLACED
    [$inst findITerm VDD] connect $vdd
    [$inst findITerm VSS] connect $vss
    incr count
  }
}
puts "placed $count CML_TAPFILL"
