DRAW_SCRIPTS := $(filter-out circuits/draw/xschem.py,$(wildcard circuits/draw/*.py))

.PHONY: schematics

# Rewrites circuits/*.sch from their scripts. Not part of the default build.
schematics:
	@for script in $(DRAW_SCRIPTS); do echo "$(PYTHON) $$script"; $(PYTHON) $$script || exit 1; done
