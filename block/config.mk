# cml_block on the ihp-sg13g2 platform of OpenROAD-flow-scripts

export DESIGN_NAME = cml_block
export DESIGN_NICKNAME = cml_block
export PLATFORM = ihp-sg13g2

# the repository's root, since the flow runs with its own Makefile
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# the hand-written netlist goes straight to the floorplan
export SYNTH_NETLIST_FILES = $(ROOT)/block/cml_block.v
export SDC_FILE = $(ROOT)/block/cml_block.sdc

# the library's views beside the kit's
export ADDITIONAL_LEFS = $(ROOT)/lef/elementcml_site.lef $(ROOT)/lef/CML_BUF_X1.lef $(ROOT)/lef/CML_TAPFILL.lef
export ADDITIONAL_LIBS = $(ROOT)/lib/elementcml_tt.lib
export ADDITIONAL_GDS = $(ROOT)/build/gds/CML_BUF_X1.gds $(ROOT)/build/gds/CML_TAPFILL.gds
export ADDITIONAL_SITES = CMLSite

# five CMLSite rows of 120 sites, on the Metal2 and Metal3 track grids
export DIE_AREA = 0 0 72.96 52.92
export CORE_AREA = 7.68 7.56 65.28 45.36
export MAKE_TRACKS = $(ROOT)/block/tracks.tcl
export PDN_TCL = $(ROOT)/block/pdn.tcl
export POST_PDN_TCL = $(ROOT)/block/pdn_rows.tcl

# keep the netlist as written
export PRE_FLOORPLAN_TCL = $(ROOT)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export PLACE_DENSITY = 0.60

# fill after routing: CML_TAPFILL in the CMLSite rows, then the kit's fill, with no decap cells
export PRE_FILLCELL_TCL = $(ROOT)/block/cml_fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
