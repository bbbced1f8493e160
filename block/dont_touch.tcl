# Keep the hand-written netlist of cml_block
set_dont_touch [get_nets *]

# connect the supply pins before the cells are marked, because global_connect skips a dont_touch instance
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
