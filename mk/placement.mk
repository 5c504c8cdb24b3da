# Placement check of the RSP-14T layout

placement:
	$(PYTHON) -m sizer.layout.placement --gds build/gds/rsp14t.gds --limits signoff/rsp14t.placement.toml --limits signoff/rsp14t.placement.project.toml --out build/layout/placement.json
