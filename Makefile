# scout-phase build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard circuits/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SPICEINIT := build/spiceinit/.spiceinit

.PHONY: all setup netlists spiceinit test lock plots signoff clean

all: netlists

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here
build/netlist/%.spice: circuits/%.sch $(wildcard circuits/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist $<
	sed -i -e '/^\*\*\.subckt /{s/^\*\*//;:a;n;s/^\*+/+/;ta}' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# ring_core is the one cell with sub-schematics
build/netlist/ring_core.spice: circuits/ring_stage.sch circuits/phase_buffer.sch

spiceinit: $(SPICEINIT)

$(SPICEINIT):
	@mkdir -p $(dir $@)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"; \
	} > $@

-include mk/*.mk

# TESTS AND RUNS
test: setup netlists
	$(PYTHON) -m pytest -q tests

LOOP_RUN := build/signoff/pll.sim.loop/spec/loop/tt

lock: setup netlists layout
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) doc/plots.py step $(LOOP_RUN)/phase_step.csv doc/phase_step.png

plots: setup netlists layout
	signoff sim signoff/pll.toml ring --corner tt
	$(PYTHON) doc/plots.py tuning build/signoff/pll.sim.ring/spec/ring/tt/bands.csv doc/tuning_curves.png

signoff: setup netlists layout
	signoff run signoff/pll.toml

clean:
	rm -rf build
