# Placement check of the RSP-14T layout

PLACEMENT_LIMITS := --limits signoff/rsp14t.placement.toml --limits signoff/rsp14t.placement.project.toml

placement: gds variants
	$(PYTHON) -m sizer.layout.placement --gds build/gds/rsp14t.gds $(PLACEMENT_LIMITS) --out build/layout/placement.json
	@for v in $(VARIANTS); do \
	    $(PYTHON) -m sizer.layout.placement --gds build/gds/rsp14t_$$v.gds --cell rsp14t_$$v $(PLACEMENT_LIMITS) \
	        --out build/layout/placement_$$v.json || exit 1; \
	done
