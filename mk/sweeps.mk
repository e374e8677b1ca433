SWEEP_CORNERS := tt slow fast
SWEEP_CHANNELS := 8 9 10 11 12 13 14 15
SWEEP_JOBS ?= 4

.PHONY: sweep-model sweep-settling sweep-settling-runs

# SWEEPS
# Outside CI. Each target writes its table in doc/sweeps/, failed runs and channels included, and
# exits 1 when a row failed. The tables are generated here and committed with sweeps/tables.py.
sweep-model: setup netlists layout
	rm -rf build/sweeps/model
	@mkdir -p build/sweeps
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/pll.toml model --corner $$corner --out build/sweeps/model/$$corner \
	    > build/sweeps/model.$$corner.out 2>&1 & \
	done; wait
	$(PYTHON) sweeps/tables.py model doc/sweeps/model.csv $(SWEEP_CORNERS:%=build/sweeps/model/%)

# The k = 15 runs go first, one a corner, so that each corner's fits start at once and the
# other channels of that corner find them made.
SETTLING_RUNS := $(foreach corner,$(SWEEP_CORNERS),$(corner).k15) \
  $(foreach channel,$(filter-out 15,$(SWEEP_CHANNELS)),$(foreach corner,$(SWEEP_CORNERS),$(corner).k$(channel)))

SETTLING_TABLE := $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_CHANNELS:%=build/sweeps/settling/$(corner).k%))

sweep-settling: setup netlists layout
	rm -rf build/sweeps/settling build/sweeps/settling_fits
	$(MAKE) -j $(SWEEP_JOBS) sweep-settling-runs
	$(PYTHON) sweeps/tables.py settling doc/sweeps/settling.csv $(SETTLING_TABLE)

sweep-settling-runs: $(SETTLING_RUNS:%=build/sweeps/settling/%.done)

# A failed run leaves its log for the table, so it does not stop the others.
build/sweeps/settling/%.done:
	@mkdir -p build/sweeps/settling
	-signoff sim sweeps/channels.toml settling --corner $(word 1,$(subst ., ,$*)) \
	  --at channel=$(patsubst k%,%,$(word 2,$(subst ., ,$*))) --out build/sweeps/settling/$* \
	  > build/sweeps/settling/$*.out 2>&1
	touch $@

# PHASE SPACING IN BANDS 13 AND 14
# signoff/spacing.toml whole: DRC, LVS and 30 mismatch samples in each band at slow. The table keeps
# every sample, and the target fails when the run or any sample does.
SPACING_JOBS ?= 8

.PHONY: spacing-bands

spacing-bands: setup netlists layout
	@mkdir -p build/sweeps
	signoff run signoff/spacing.toml -j $(SPACING_JOBS) --out build/sweeps/spacing > build/sweeps/spacing.out 2>&1; \
	  run=$$?; tail -n 3 build/sweeps/spacing.out; \
	  $(PYTHON) sweeps/tables.py spacing doc/sweeps/spacing_bands.csv build/sweeps/spacing; \
	  table=$$?; [ $$run -eq 0 ] && [ $$table -eq 0 ]
