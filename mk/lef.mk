# LEF abstracts of the RSP-14T cell and its tile

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGICRC)
LEF_SCRIPT := views/lef.tcl

# views/ holds the committed abstracts; signoff's rebuilt check compares them with build/lef/
LEF_VIEWS := views/rsp14t.lef views/rsp14t_tile.lef
LEF_BUILT := build/lef/rsp14t.lef build/lef/rsp14t_tile.lef

.PHONY: lef lef-built lef-joins

lef: $(LEF_BUILT)
	cp build/lef/rsp14t.lef views/rsp14t.lef
	cp build/lef/rsp14t_tile.lef views/rsp14t_tile.lef
	@echo "LEF: $(LEF_VIEWS)"

lef-built: $(LEF_BUILT)

build/lef/rsp14t.lef: $(GDS) $(LEF_SCRIPT) | $(INSTALLED)
	@mkdir -p $(@D)
	LEF_GDS=$(GDS) LEF_CELL=rsp14t LEF_PORTS="BL BLB WL VDD VSS" LEF_OUT=$@ $(MAGIC_BATCH) $(LEF_SCRIPT) > $@.log 2>&1 || (cat $@.log; exit 1)

build/lef/rsp14t_tile.lef: build/gds/rsp14t_tile.gds $(LEF_SCRIPT) | $(INSTALLED)
	@mkdir -p $(@D)
	LEF_GDS=$< LEF_CELL=rsp14t_tile LEF_PORTS="BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS" LEF_OUT=$@ $(MAGIC_BATCH) $(LEF_SCRIPT) > $@.log 2>&1 || (cat $@.log; exit 1)

# check that the ports of each pin of more than one port are joined by metal, not through the substrate
lef-joins: $(LEF_VIEWS) $(GDS) build/gds/rsp14t_tile.gds | $(INSTALLED)
	$(PYTHON) -m sizer.lef_joins --view views/rsp14t.lef=$(GDS) --view views/rsp14t_tile.lef=build/gds/rsp14t_tile.gds
