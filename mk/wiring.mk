# Wiring allowance of the storage nodes

.PHONY: wiring

# the write-time bench at ss and -40 C on the extracted cell and on a copy without the storage nodes' wiring
wiring: $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m sizer.wiring --netlist $(EXTRACTED) --jobs $(JOBS) --folder build/wiring --pending signoff/pending
