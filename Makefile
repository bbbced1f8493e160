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

.PHONY: all views gds lef lef-update extract signoff test unit venv clean

all: views signoff

views: lef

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
	signoff extract signoff/elementcml.toml

signoff: views
	$(STAGE) signoff signoff run signoff/elementcml.toml

unit: venv
	$(STAGE) unit-tests $(PYTHON) -m pytest -q

test: unit all

clean:
	rm -rf build/gds build/lef build/extracted build/signoff build/schematic
