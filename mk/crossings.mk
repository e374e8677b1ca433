.PHONY: crossings

# doc/sweeps/crossings.csv and ring_crossings.csv are generated here and committed with sweeps/crossings.py.
# The configuration lives outside signoff/, so CI never runs its corners.
crossings: setup netlists layout
	$(PYTHON) sweeps/crossings.py --jobs 2
