# racmp: sizing table + registry -> GDS -> sign-off (DRC, LVS, extraction) -> extracted simulation -> reports
# Every product goes to build/ (ignored); committed views are schematics/, verilog/, reports/.
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= 8
GDS_DIR ?= build/gds
CELLS ?=
export PYTHONPATH := $(CURDIR)/src

# cells the extracted-netlist truth table applies to (logic and tie cells of the registry)
FUNC_CELLS = $(shell $(PY) -c "from racmp.cells import CELLS; print(','.join(n for n, s in CELLS.items() if s.kind in ('logic', 'tie')))")

.PHONY: all venv gds views schematics verilog signoff check func lef kitlike report test clean

all: report

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==23.2.1
	$(PY) -m pip install -q -e .
	touch $@

gds: venv
	$(PY) -m racmp.build gds --out $(GDS_DIR)

# the committed text views are written from the sizing table and registry (never from layout)
views: schematics verilog
schematics: venv
	$(PY) -m racmp.build schematics
verilog: venv
	$(PY) -m racmp.build verilog

signoff: gds
	$(PY) -m racmp.verify.signoff --gds-dir $(GDS_DIR) --schem-dir schematics --work build/signoff --ext build/ext -j $(JOBS)

# sign-off of any folder of GDS files against the committed schematics: make check GDS_DIR=dir CELLS=a,b
check: venv
	$(PY) -m racmp.verify.signoff --gds-dir $(GDS_DIR) --schem-dir schematics --work build/check --ext build/check/ext -j $(JOBS) $(if $(CELLS),--cells $(CELLS))

func: venv
	$(PY) -m racmp.char.functional --cells $(FUNC_CELLS) --netlist-dir build/ext --kind c --corners tt,ss --vdd 1.8,0.5 --out-dir build/func

lef: gds
	$(PY) -m racmp.lef write --gds-dir $(GDS_DIR) --out lef/racmp.lef

kitlike: gds
	$(PY) -m racmp.verify.kitlike --gds-dir $(GDS_DIR) --out reports/kitlike.md

# the report states every result, failing ones included, so its steps run even if a check failed
report: venv
	-$(MAKE) signoff
	-$(MAKE) func
	$(MAKE) lef
	$(MAKE) kitlike
	$(PY) -m racmp.report

test: venv
	$(PY) -m pytest -q tests/cases

clean:
	rm -rf build/gds build/signoff build/check build/ext build/func
