# fourteen-cell-sizer build

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIZING := sizing/rsp14t.toml
NETLIST := build/netlist/rsp14t.spice
GDS := build/gds/rsp14t.gds

.PHONY: all netlist gds placement test pytest signoff clean

all: netlist gds
	@echo "schematic: $(NETLIST)"
	@echo "layout:    $(GDS)"

netlist: $(NETLIST)

gds: $(GDS)

$(NETLIST): $(SIZING) sizer/netlist.py sizer/sizing.py sizer/devices.py
	$(PYTHON) -m sizer.netlist --sizing $(SIZING) --out $@

$(GDS): $(SIZING) $(wildcard sizer/layout/*.py) sizer/sizing.py
	$(PYTHON) -m sizer.layout.rsp14t --sizing $(SIZING) --out $@

-include mk/*.mk

CONFIGS := signoff/rsp14t.toml signoff/strongarm.toml

test: pytest placement signoff

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
