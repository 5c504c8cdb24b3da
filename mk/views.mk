# xschem symbols, the testbench's netlist and the LEF abstracts

VIEWS_NETLIST_DIR := build/views
# xschem looks for symbols only on its library path, so the views folder goes first on it
XSCHEM_NETLIST := xschem -n -s -q -x --tcl 'set XSCHEM_LIBRARY_PATH $(CURDIR)/views:$$XSCHEM_LIBRARY_PATH' -o $(VIEWS_NETLIST_DIR)

.PHONY: views

# write the symbols and netlist the testbench, then put the cell and the one-thread .spiceinit
# beside its netlist, so that ngspice -b tb_rsp14t.spice runs there
views: $(NETLIST) | $(INSTALLED)
	$(PYTHON) -m sizer.views symbols --out views
	@mkdir -p $(VIEWS_NETLIST_DIR)
	$(XSCHEM_NETLIST) views/tb_rsp14t.sch
	@grep -q "^x1 .* rsp14t$$" $(VIEWS_NETLIST_DIR)/tb_rsp14t.spice || \
	    { echo "views: the testbench's netlist has no rsp14t instance (see $(VIEWS_NETLIST_DIR)/tb_rsp14t.spice)" >&2; exit 1; }
	cp $(NETLIST) $(VIEWS_NETLIST_DIR)/rsp14t.spice
	$(PYTHON) -c "from sizer.netlist import write_spiceinit; write_spiceinit('$(VIEWS_NETLIST_DIR)')"
	$(MAKE) lef
