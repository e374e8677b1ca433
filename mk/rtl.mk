RTL_SOURCES := rtl/pll_fld.sv rtl/pll_ctrl.sv
COSIM_VVP := build/cosim/loop_ctrl.vvp

.PHONY: rtl cosim cosim-check rtl-test logic

rtl: build/rtl/synth.log build/rtl/pll_ctrl.vvp

build/rtl/synth.log: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	yosys -q -l $@ -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; check -assert; tee -o build/rtl/stat.txt stat"

build/rtl/pll_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pll_ctrl $(RTL_SOURCES)

# ngspice folds sim_args to lower case, so this path must stay lower case
cosim: $(COSIM_VVP)

$(COSIM_VVP): benches/cosim/loop_ctrl.sv $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s loop_ctrl benches/cosim/loop_ctrl.sv $(RTL_SOURCES)

cosim-check: $(COSIM_VVP) $(SPICEINIT)
	@mkdir -p build/run/rtl
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b benches/cosim/check.spice > build/run/rtl/check.log 2>&1
	@grep -E '^[a-z_]+ = ' build/run/rtl/check.log
	@grep -q '^errors = 0$$' build/run/rtl/check.log

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl_fld.py tests/test_logic_bench.py

# closed-loop cases and reset test, as the logic bench runs them
logic:
	$(PYTHON) benches/logic.py
