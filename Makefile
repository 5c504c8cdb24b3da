# fourteen-cell-sizer build

# the package and its dependencies live in a virtual environment that the build makes
BOOTSTRAP_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

SIZING := sizing/rsp14t.toml
NETLIST := build/netlist/rsp14t.spice
COMPARATOR_SIZING := sizing/strongarm.toml
COMPARATOR_NETLIST := build/netlist/strongarm.spice
GDS := build/gds/rsp14t.gds
GENERATOR := $(wildcard sizer/layout/*.py) sizer/sizing.py sizer/devices.py sizer/topology.py
WRITER := sizer/netlist.py sizer/sizing.py sizer/devices.py sizer/topology.py

# other sizings that the layout generator must draw clean
VARIANTS := min wide long odd
VARIANT_VIEWS := $(foreach v,$(VARIANTS),build/gds/rsp14t_$(v).gds build/netlist/rsp14t_$(v).spice)
SHEET_VIEWS := build/gds/mos_sheet.gds build/netlist/mos_sheet.spice

CONFIGS := signoff/rsp14t.toml signoff/strongarm.toml

# the fitted device constants are committed; make devices rebuilds them from the sweeps
DEVICE_TABLE := sizer/device_table.toml
EXTRACTED := build/extracted/rsp14t.spice
PREDICTIONS := build/report/predictions.csv
JOBS ?= 2

.PHONY: all netlist comparator gds variants placement test pytest signoff clean two-node devices predict predictions benches qcrit mc mc-offset

all: netlist gds comparator
	@echo "schematic: $(NETLIST)"
	@echo "layout:    $(GDS)"
	@echo "comparator schematic: $(COMPARATOR_NETLIST)"

netlist: $(NETLIST)

comparator: $(COMPARATOR_NETLIST)

gds: $(GDS)

variants: $(VARIANT_VIEWS) $(SHEET_VIEWS)

# every package, pip and the build backend included, comes at the one version of constraints.txt;
# the isolated build environment reads only --build-constraint, not -c
CONSTRAINTS := constraints.txt

$(INSTALLED): pyproject.toml $(CONSTRAINTS)
	$(BOOTSTRAP_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -c $(CONSTRAINTS) --upgrade pip setuptools
	$(PYTHON) -m pip install -q -c $(CONSTRAINTS) --build-constraint $(CONSTRAINTS) -e .
	touch $@

$(NETLIST): $(SIZING) $(WRITER) | $(INSTALLED)
	$(PYTHON) -m sizer.netlist --sizing $(SIZING) --out $@

$(GDS): $(SIZING) $(GENERATOR) | $(INSTALLED)
	$(PYTHON) -m sizer.layout.rsp14t --sizing $(SIZING) --out $@

# the comparator has no layout in this release, so its schematic is its only view
$(COMPARATOR_NETLIST): $(COMPARATOR_SIZING) $(WRITER) | $(INSTALLED)
	$(PYTHON) -m sizer.netlist --comparator --sizing $(COMPARATOR_SIZING) --out $@

build/netlist/rsp14t_%.spice: tests/cases/layout/rsp14t_%.toml $(WRITER) | $(INSTALLED)
	$(PYTHON) -m sizer.netlist --sizing $< --cell rsp14t_$* --out $@

build/gds/rsp14t_%.gds: tests/cases/layout/rsp14t_%.toml $(GENERATOR) | $(INSTALLED)
	$(PYTHON) -m sizer.layout.rsp14t --sizing $< --cell rsp14t_$* --out $@

$(SHEET_VIEWS) &: sizer/layout/sheet.py sizer/layout/mos.py sizer/layout/rules.py $(WRITER) | $(INSTALLED)
	$(PYTHON) -m sizer.layout.sheet --gds build/gds/mos_sheet.gds --netlist build/netlist/mos_sheet.spice

include mk/placement.mk
include mk/wiring.mk
include mk/screen.mk
include mk/size.mk
include mk/tile.mk
include mk/lef.mk
include mk/views.mk

# extract the drawn cell, whose wiring the sizing equations read
$(EXTRACTED): $(GDS) $(NETLIST)
	signoff extract signoff/rsp14t.toml rsp14t

devices: | $(INSTALLED)
	$(PYTHON) -m sizer.characterise --jobs $(JOBS) --out $(DEVICE_TABLE)

predict: $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m sizer.predict --jobs $(JOBS) --sizing $(SIZING) --netlist $(NETLIST) --gds $(GDS) --extracted $(EXTRACTED) --out $(PREDICTIONS)

# write the cell's benches at one corner into build/benches/, for running by hand
BENCHES := snm write_trip write_time leakage strike strike_mc
CORNER ?= tt
TEMP ?= 27
benches: $(EXTRACTED) | $(INSTALLED)
	for bench in $(BENCHES); do $(PYTHON) -m sizer.benches write $$bench --corner $(CORNER) --temp $(TEMP) || exit 1; done

# bisect the critical charge of every storage node in both stored states on the extracted cell
QCRIT_REPORT := build/report/qcrit.csv
qcrit: $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m sizer.qcrit study --jobs $(JOBS) --cell $(EXTRACTED) --report $(QCRIT_REPORT)

$(QCRIT_REPORT): $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m sizer.qcrit study --jobs $(JOBS) --cell $(EXTRACTED) --report $@

# 500 mismatch samples of the strike_mc bench at the study's weakest point and at tt and 27 C,
# the critical charge of the two candidates over 100 samples at the weakest point,
# and the comparator's offset over 500 samples at tt and 27 C
mc: $(QCRIT_REPORT) $(COMPARATOR_NETLIST) | $(INSTALLED)
	$(PYTHON) -m sizer.montecarlo --jobs $(JOBS) --cell $(EXTRACTED) --report $(QCRIT_REPORT)

# the comparator's offset alone, keeping the strike part of doc/montecarlo.rst as it stands
mc-offset: $(COMPARATOR_NETLIST) | $(INSTALLED)
	$(PYTHON) -m sizer.montecarlo --jobs $(JOBS) --only offset

# set each predicted figure beside the last sign-off run's figure
predictions: | $(INSTALLED)
	$(PYTHON) -m sizer.predictions

test: pytest placement wiring lef-joins predict signoff predictions

pytest: all $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff: all variants lef-built
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# strike shared between two nodes, at tt and 27 C on the schematic
two-node: netlist
	mkdir -p build/benches/two_node
	cp benches/two_node_strike.sp $(NETLIST) build/benches/two_node/
	$(PYTHON) -c "from sizer.netlist import write_spiceinit; write_spiceinit('build/benches/two_node')"
	cd build/benches/two_node && PDK=ihp-sg13g2 ngspice -b two_node_strike.sp > two_node.log 2>&1
	@grep -E "^flip_[a-z0-9_]+ = [01]$$" build/benches/two_node/two_node.log
	@test "$$(grep -cE '^flip_[a-z0-9_]+ = [01]$$' build/benches/two_node/two_node.log)" = 3 || \
	    { echo "two-node: the deck did not print its three figures" >&2; exit 1; }
