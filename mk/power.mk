.PHONY: power-modes

# Outside CI. doc/sweeps/power_modes.csv is generated here and committed with benches/power_modes.py.
power-modes: setup netlists layout
	$(PYTHON) benches/power_modes.py
