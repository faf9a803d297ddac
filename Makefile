# idealgap-scbench: `make` runs the main job on the default block; `make test` runs the tests.
# Each stage prints its wall time; outputs go to build/ and are never committed.

BLOCK  ?= th_plain
# Every output goes under BUILD (build/ by default); the kit reads the same variable.
BUILD  ?= build
export BUILD
KIT    := tclsh kit/scbench.tcl
# The independent checker needs numpy (and KLayout's Python module for the area): the first python3 with both.
PYTHON ?= $(shell for p in python3 /usr/bin/python3; do $$p -c 'import numpy, klayout.db' 2>/dev/null && echo $$p && break; done)
export PYTHON

CELLS_TCL   := $(wildcard cells/*.tcl) kit/magic/build.tcl kit/magic/draw.tcl
CELLS_SPICE := $(wildcard cells/*.spice)
GDS := $(BUILD)/gds/$(BLOCK).gds
PEX := $(BUILD)/pex/$(BLOCK).spice

.PHONY: all blockcheck signoff gds drc rule lvs pex sim results report gate recheck unmet test clean

all: signoff

# Before any stage: BLOCK must be known and built, or one line and a stop (order-only, so it
# forces no rebuild).
blockcheck:
	@$(KIT) check $(BLOCK)

# Layout: every cell from its Magic Tcl script, one GDS a cell.
gds: $(GDS)
$(GDS): $(CELLS_TCL) | blockcheck
	$(KIT) gds

# DRC on every cell: Magic drc(full) and the KLayout deck with FEOL and BEOL on; 0 or fail.
drc: $(GDS) | blockcheck
	$(KIT) drc

# The layout rule in Magic Tcl: the switch sits inside the deep n-well and its guard ring.
rule: $(GDS) | blockcheck
	$(KIT) rule $(BLOCK)

# LVS: Magic extraction against the schematic in netgen; unique match, no property errors.
lvs: $(GDS) $(CELLS_SPICE) | blockcheck
	$(KIT) lvs $(BLOCK)

# PEX: Magic extraction with parasitic capacitance, the netlist the benches also run.
pex: $(PEX)
$(PEX): $(GDS) kit/pex.tcl kit/magic/extract.tcl
	$(KIT) pex $(BLOCK)

# Benches, short form: every view of spec/views.tsv at every corner, and the ideal reference.
sim: $(PEX) | blockcheck
	$(KIT) sim $(BLOCK)

# The current plan's figures into $(BUILD)/report/results.tsv; report.md from them and the sign-off files.
results:
	$(KIT) results
report:
	$(KIT) report

# The figures against spec/ and the unmet list; numpy's second reading of every figure.
gate:
	$(KIT) gate
recheck:
	@test -n "$(PYTHON)" || { echo "nokit: no python3 with numpy and KLayout's Python module"; exit 1; }
	@mkdir -p $(BUILD)/report
	@$(PYTHON) checker/recheck.py --results $(BUILD)/report/results.tsv --runs $(BUILD)/runs --gds $(BUILD)/gds \
		> $(BUILD)/report/recheck.txt; rc=$$?; cat $(BUILD)/report/recheck.txt; exit $$rc

# The recheck's verdict goes into report.md whether it passes or not; its failure still stops sign-off.
signoff: drc rule lvs
	$(MAKE) --no-print-directory sim
	$(MAKE) --no-print-directory results
	@$(MAKE) --no-print-directory recheck; rc=$$?; $(MAKE) --no-print-directory report && exit $$rc
	$(MAKE) --no-print-directory gate

unmet:
	@$(KIT) unmet

test: signoff
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)
