# Sizing study of the RSP-14T cell

.PHONY: size

# make size TRIALS=N JOBS=N SEED=N; a further machine on a shared journal gives its own SEED and STUDY_DIR
STUDY_DIR ?= build/study
size: $(EXTRACTED) | $(INSTALLED)
	$(PYTHON) -m sizer.optimise --jobs $(JOBS) --storage $(STUDY_DIR) $(if $(TRIALS),--trials $(TRIALS)) $(if $(SEED),--seed $(SEED))
