MODEL_CORNERS := tt slow fast

.PHONY: model model-design phase-noise

# Each signoff sim empties its folder, so every corner's log is copied out before the next.
# A corner whose rows fail still has its log kept and plotted, and the target fails at the end.
model: setup netlists layout
	@mkdir -p build/model
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/pll.toml model --corner $$corner || status=1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/command.log build/model/$$corner.log || exit 1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/parameters.json build/model/$$corner.json || exit 1; \
	done; \
	$(PYTHON) doc/plots.py dynamics doc/loop_dynamics.png $(MODEL_CORNERS:%=build/model/%.log) \
	  --corners tt,slow,fast || exit 1; \
	exit $$status

# doc/phase_noise.png is generated here from the slow corner's phase noise table and committed with doc/plots.py
phase-noise: setup netlists layout
	@mkdir -p build/model
	signoff sim signoff/pll.toml model --corner slow
	cp build/signoff/pll.sim.model/spec/model/slow/noise/phase_noise.csv build/model/slow_phase_noise.csv
	$(PYTHON) doc/plots.py noise build/model/slow_phase_noise.csv doc/phase_noise.png

model-design:
	$(PYTHON) -m model.loop
