# 2 x 2 tile of the RSP-14T cell

TILE_VIEWS := build/gds/rsp14t_tile.gds build/netlist/rsp14t_tile.spice

variants: $(TILE_VIEWS)

# these explicit rules take the tile out of the pattern rules of the other sizings
build/gds/rsp14t_tile.gds: $(SIZING) $(GENERATOR) | $(INSTALLED)
	$(PYTHON) -m sizer.layout.tile --sizing $(SIZING) --out $@ --cell rsp14t_tile

build/netlist/rsp14t_tile.spice: $(SIZING) $(WRITER) | $(INSTALLED)
	$(PYTHON) -m sizer.netlist --sizing $(SIZING) --tile --cell rsp14t_tile --out $@

# extract the tile, whose bench reads it row by row
build/extracted/rsp14t_tile.spice: build/gds/rsp14t_tile.gds build/netlist/rsp14t_tile.spice
	signoff extract signoff/rsp14t.toml rsp14t_tile
