# Screen table of the optimiser

.PHONY: screen

# the least read ratio and greatest write ratio over access and pull-up width, from the equations
screen: | $(INSTALLED)
	$(PYTHON) -m sizer.screen table --jobs $(JOBS)
