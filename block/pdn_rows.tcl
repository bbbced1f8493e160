# CMLSite rows back after the power grid
foreach row $::cml_rows {
  odb::dbRow_create [ord::get_db_block] {*}$row
}
puts "restored [llength $::cml_rows] CMLSite rows"
