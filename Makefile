# elementcml flow

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS ?=

export PDK ?= ihp-sg13g2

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
	$(PYTHON) -m elementcml.build --out build/gds $(CELLS)

kit-lvs: gds
	$(PYTHON) -m elementcml.kit_lvs --gds build/gds --out build/kit_lvs $(CELLS)

lef: gds
	$(PYTHON) -m elementcml.views.lef --gds build/gds --out build/lef --command "make lef" --compare lef

# copy freshly built LEF over the committed views after a layout change
lef-update: gds
	$(PYTHON) -m elementcml.views.lef --gds build/gds --out lef --command "make lef"

extract: gds
	signoff extract signoff/elementcml.toml

signoff: views
	signoff run signoff/elementcml.toml

unit: venv
	$(PYTHON) -m pytest -q

test: unit kit-lvs all

clean:
	rm -rf build/gds build/lef build/extracted build/signoff build/schematic
