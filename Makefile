# racmp: sizing table + registry -> GDS -> sign-off (DRC, LVS, extraction) -> extracted simulation -> reports
# Every product goes to build/ (ignored); committed views are schematics/, verilog/, reports/.
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
GDS_DIR ?= build/gds
CELLS ?=
export PYTHONPATH := $(CURDIR)/src

# cells the extracted-netlist truth table applies to (logic and tie cells of the registry)
FUNC_CELLS = $(shell $(PY) -c "from racmp.cells import CELLS; print(','.join(n for n, s in CELLS.items() if s.kind in ('logic', 'tie')))")

.PHONY: all venv gds views schematics verilog signoff check func schmitt cmp lib accuracy referee vs_kit blocks lef kitlike datasheets study report test clean

all: report

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==23.2.1
	$(PY) -m pip install -q -e .
	touch $@

gds: venv
	$(PY) -m racmp.build gds --out $(GDS_DIR)

# the committed text views are written from the sizing table and registry (never from layout);
# verilog also reads the committed Liberty files lib/racmp__<corner>.lib: the pulse generators'
# delays (verilog/racmp__pgen_*.v, one set per corner, `define RACMP_CORNER_<corner>) are their
# Liberty arcs, so lib/ must exist first; `make lib` rewrites them after the Liberty
views: schematics verilog
schematics: venv
	$(PY) -m racmp.build schematics
verilog: venv
	$(PY) -m racmp.build verilog --lib-dir lib

signoff: gds
	$(PY) -m racmp.verify.signoff --gds-dir $(GDS_DIR) --schem-dir schematics --work build/signoff --ext build/ext -j $(JOBS)

# sign-off of any folder of GDS files against the committed schematics: make check GDS_DIR=dir CELLS=a,b
check: venv
	$(PY) -m racmp.verify.signoff --gds-dir $(GDS_DIR) --schem-dir schematics --work build/check --ext build/check/ext -j $(JOBS) $(if $(CELLS),--cells $(CELLS))

func: venv
	$(PY) -m racmp.char.functional --cells $(FUNC_CELLS) --netlist-dir build/ext --kind c --corners tt,ss --vdd 1.8,0.5 --out-dir build/func

# the 4-bit comparators (a, b, c) on the extracted cell netlists vs their Verilog, tt/ss x 1.8/0.5 V
cmp: venv
	$(PY) -m racmp.char.comparator check --out-dir build/cmp
	$(PY) -m racmp.char.comparator hold --results-dir build/cmp --out-dir build/cmp/hold
	$(PY) -m racmp.char.comparator report --results-dir build/cmp --out reports/comparators.md

# Liberty from our own ngspice runs on the extracted netlists (one session per corner)
lib: venv
	$(PY) -m racmp.char.liberty --out-dir lib --work build/char -j $(JOBS) --report reports/liberty.md
	$(PY) -m racmp.build verilog --lib-dir lib

# one arc per cell re-simulated off the grid against the committed Liberty (10 %)
accuracy: venv
	$(PY) -m racmp.char.accuracy --lib-dir lib

# the independent referee (src/racmp/referee): every Liberty file of lib/ (every cell, every
# entry type) and the reports' headline figures re-measured with its own benches -> reports/referee.md
referee: venv
	$(PY) -m racmp.referee --report reports/referee.md -j $(JOBS)

# our inv/buf/xor2/or4 beside the kit's, same bench
vs_kit: venv
	$(PY) -m racmp.char.vs_kit --out reports/vs_kit.md

# the routed 16-bit blocks (OpenROAD), merged GDS signed off
blocks: venv
	$(PY) -m racmp.blocks run --report reports/blocks.md

# one page per cell from the measurements (Liberty, sign-off, extracted simulation)
datasheets: venv
	$(PY) -m racmp.datasheet --out-dir reports/datasheets

# Schmitt cells (issue 5): hysteresis and noise margins on the extracted netlists -> reports/schmitt.md
schmitt: venv
	$(PY) -m racmp.char.hysteresis --netlist-dir build/ext --kind c --corners tt,ss --vdd 1.8,0.5 --out-dir build/hyst --check-ramp 2 --report reports/schmitt.md --signoff-dir build/signoff --func-dir build/func

# the study (issue 6): supply and glitch sweeps, DOR4 margins, tt and ss -> reports/study.md
# (full run ~3 h on a shared 8-core machine; `--quick` is the CI version inside the tests)
study: venv
	$(PY) -m racmp.study --out-dir build/study --report reports/study.md

lef: gds
	$(PY) -m racmp.lef write --gds-dir $(GDS_DIR) --out lef/racmp.lef

kitlike: gds
	$(PY) -m racmp.verify.kitlike --gds-dir $(GDS_DIR) --out reports/kitlike.md

# the report states every result, failing ones included, so its steps run even if a check failed
report: venv
	-$(MAKE) signoff
	-$(MAKE) func
	-$(MAKE) cmp
	$(MAKE) lef
	$(MAKE) lib
	-$(MAKE) accuracy
	-$(MAKE) vs_kit
	-$(MAKE) blocks
	-$(MAKE) kitlike
	$(MAKE) datasheets
	-$(MAKE) referee
	$(PY) -m racmp.report

# the background Liberty regeneration (tests/cases/conftest.py) is no pytest test: its own
# summary line (jobs, workers, wall time) is printed after the test durations
test: venv
	@cat UNMET.md
	@$(PY) -m pytest -q --durations=30 tests/cases; rc=$$?; \
	  echo "Liberty regeneration beside the tests (build/test_lib.log):"; \
	  grep -h "^characterization:" build/test_lib.log || echo "  no summary line: the regeneration did not finish"; \
	  exit $$rc

clean:
	rm -rf build/gds build/signoff build/check build/ext build/func build/hyst build/cmp build/char build/blocks
