# elementcml flow

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS ?=

# the kit's ngspice set-up reads PDK, which the machine may set to another kit
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# run a command and print its stage time
STAGE = @sh -c 'start=$$(date +%s); "$$@"; rc=$$?; echo "== stage $$0: $$(( $$(date +%s) - start )) s"; exit $$rc'

.PHONY: all views gds lef lef-update extract lib verilog views-update signoff grid grid-update signoff-grid block block-sim block-timing test unit venv clean release-data

all: views block block-timing signoff signoff-grid

views: lef lib verilog

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: venv
	$(STAGE) draw $(PYTHON) -m elementcml.build --out build/gds $(CELLS)

lef: gds
	$(STAGE) abstract $(PYTHON) -m elementcml.views.lef --gds build/gds --out build/lef --command "make lef" --compare lef

# copy freshly built LEF over the committed views after a layout change
lef-update: gds
	$(PYTHON) -m elementcml.views.lef --gds build/gds --out lef --command "make lef"

extract: gds
	$(STAGE) extract signoff extract signoff/elementcml.toml

# Liberty at tt and ss from the extracted netlists, and Verilog from the tt Liberty
lib: extract
	$(STAGE) characterise $(PYTHON) -m elementcml.characterise.library
	$(PYTHON) -m elementcml.views.liberty --command "make lib"

verilog: lib
	$(PYTHON) -m elementcml.views.verilog --command "make verilog"

# copy freshly built Liberty and Verilog over the committed views
views-update: verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

signoff: views block
	$(STAGE) signoff signoff run signoff/elementcml.toml

# grid cells of the primitives, their CDL and benches from the parameter table
GRID := build/primitives

grid: venv
	$(STAGE) grid-draw $(PYTHON) -m elementcml.grid build --gds build/gds/primitives --out $(GRID)

# copy freshly written CDL and benches of the grid over the committed ones
grid-update: grid
	cp $(GRID)/GRID_*.cdl cells/primitives/
	cp $(GRID)/*.sp benches/primitives/

signoff-grid: grid
	$(STAGE) signoff-grid signoff run signoff/primitives.toml

# block/ placed and routed by OpenROAD-flow-scripts from FLOW_HOME on the committed LEF and
# Liberty and the drawn GDS, each time from the netlist; the routed netlist then runs the block's
# testbench in Icarus
BLOCK := build/block
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BLOCK_FLOW := $(BLOCK)/orfs
BLOCK_RESULTS := $(BLOCK_FLOW)/results/ihp-sg13g2/cml_block/base
NPROC := $(shell nproc)

block: gds
	rm -rf $(BLOCK_FLOW) $(BLOCK)/6_final.*
	mkdir -p $(BLOCK)
	$(STAGE) place-and-route $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_FLOW) NUM_CORES=$(NPROC) > $(BLOCK)/flow.log 2>&1 \
		|| { tail -40 $(BLOCK)/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def \
		$(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/6_final.sdc $(BLOCK)/
	tail -23 $(BLOCK)/flow.log
	$(PYTHON) -m elementcml.placement --lef lef/*.lef $(KIT_STDCELL)/lef/sg13g2_stdcell.lef --command "make block"
	$(MAKE) --no-print-directory block-sim BLOCK_NETLIST=$(BLOCK)/6_final.v BLOCK_SIM=$(BLOCK)/sim

# the block's netlist in Icarus on the committed CML models and the kit's;
# Icarus's notes on the kit's specify blocks go to the log
KIT_VERILOG := $(KIT_STDCELL)/verilog
BLOCK_NETLIST ?= block/cml_block.v
BLOCK_SIM ?= build/block-sim

block-sim:
	mkdir -p $(BLOCK_SIM)
	iverilog -g2012 -gspecify -o $(BLOCK_SIM)/cml_block_tb.vvp block/cml_block_tb.v $(BLOCK_NETLIST) verilog/*.v \
		-l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > $(BLOCK_SIM)/iverilog.log 2>&1 \
		|| { cat $(BLOCK_SIM)/iverilog.log; exit 1; }
	vvp -n $(BLOCK_SIM)/cml_block_tb.vvp > $(BLOCK_SIM)/cml_block_tb.log; status=$$?; cat $(BLOCK_SIM)/cml_block_tb.log; exit $$status
	grep -q '^cml_block_tb: [0-9]* passed, 0 failed$$' $(BLOCK_SIM)/cml_block_tb.log

# OpenSTA on the routed block that make block leaves in build/block. The target
# does not run make block, and the command fails when those files are missing.
block-timing: venv
	$(STAGE) block-timing $(PYTHON) -m elementcml.characterise.block_timing

# PRBS7 at 1 and 2 Gb/s on the extracted CML_BUF_X1 for the datasheet's eye
# diagrams, too long for CI, and its FO4 delay beside the kit's sg13g2_buf_1;
# a missed figure is reported, not failed
release-data: extract
	signoff extract signoff/elementcml.toml sg13g2_buf_1
	$(STAGE) release-data $(PYTHON) -m elementcml.characterise.pattern_prbs7
	$(STAGE) fo4-kit $(PYTHON) -m elementcml.characterise.fo4_kit

unit: venv
	$(STAGE) unit-tests $(PYTHON) -m pytest -q

test: unit all

clean:
	rm -rf build/gds build/lef build/extracted build/characterise build/lib build/verilog build/signoff build/schematic build/threshold_case build/pattern_hand_check build/release-data build/fo4_kit build/block-sim build/block build/block_timing build/primitives build/gds/primitives
