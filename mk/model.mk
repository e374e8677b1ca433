MODEL_CORNERS := tt slow fast

.PHONY: model model-design phase-noise

# Each signoff sim empties its folder, so every corner's log is copied out before the next.
# signoff sim at tt and fast reports the slow-only jitter rows as not measured and exits 1, so
# only the slow corner's verdict sets the status, and tt and fast fail when their run left no
# outputs. A corner whose rows fail still has its log kept and plotted. make signoff judges the rows.
# doc/lock_transient.png is generated here from the tt corner's cold start at k = 15 and committed with doc/plots.py.
model: setup netlists layout
	@mkdir -p build/model
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/pll.toml model --corner $$corner || [ $$corner != slow ] || status=1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/command.log build/model/$$corner.log || exit 1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/parameters.json build/model/$$corner.json || exit 1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/lock_transient.csv build/model/$${corner}_lock_transient.csv \
	    || exit 1; \
	done; \
	$(PYTHON) doc/plots.py dynamics doc/loop_dynamics.png $(MODEL_CORNERS:%=build/model/%.log) \
	  --corners tt,slow,fast || exit 1; \
	$(PYTHON) doc/plots.py lock build/model/tt_lock_transient.csv doc/lock_transient.png || exit 1; \
	exit $$status

# doc/phase_noise.png is generated here from the slow corner's phase noise table and committed with doc/plots.py
phase-noise: setup netlists layout
	@mkdir -p build/model
	signoff sim signoff/pll.toml model --corner slow
	cp build/signoff/pll.sim.model/spec/model/slow/noise/phase_noise.csv build/model/slow_phase_noise.csv
	$(PYTHON) doc/plots.py noise build/model/slow_phase_noise.csv doc/phase_noise.png

model-design:
	$(PYTHON) -m model.loop
