MODEL_CORNERS := tt slow fast

.PHONY: model model-design

# Each signoff sim empties its folder, so every corner's log is copied out before the next.
model: setup netlists
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/pll.toml model --corner $$corner || exit 1; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/command.log build/model/$$corner.log; \
	  cp build/signoff/pll.sim.model/spec/model/$$corner/parameters.json build/model/$$corner.json; \
	done
	$(PYTHON) doc/plots.py dynamics doc/loop_dynamics.png $(MODEL_CORNERS:%=build/model/%.log) \
	  --corners tt,slow,fast

model-design:
	$(PYTHON) -m model.loop
