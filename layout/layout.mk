# ----------------------------------------------------------------------------
# layout.mk  drawn core, built into build/gds
# ----------------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# ------------------------------------------------------------- pump core ---
layout: build/gds/pump_core.gds

build/gds/pump_core.gds: layout/pump_core.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl \
		</dev/null >build/gds/pump_core.log 2>&1 || (tail -20 build/gds/pump_core.log; exit 1)
	@tail -1 build/gds/pump_core.log

# ----------------------------------------------------------------- picture ---
layout-png: build/gds/pump_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/gds/pump_core.gds doc/pump_core_layout.png
