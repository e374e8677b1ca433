MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/layout/ring_core.gds

# Magic writes the raw stream, and a KLayout step adds the resistor markers that it leaves out
build/layout/ring_core.gds: layout/ring_core.tcl layout/resistor_markers.py
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout/ring_core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@if grep -q "^Error" build/layout/magic.log; then grep "^Error" build/layout/magic.log; exit 1; fi
	$(KLAYOUT_PYTHON) layout/resistor_markers.py build/layout/ring_core_magic.gds $@
