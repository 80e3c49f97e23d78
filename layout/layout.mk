# ----------------------------------------------------------------------------
# layout.mk  drawn core, built into build/gds
# ----------------------------------------------------------------------------

MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# ------------------------------------------------------------- pump core ---
# Magic goes on after a script error and still exits 0, so the GDS is
# removed first and a build that did not write it fails.
layout: build/gds/pump_core.gds

build/gds/pump_core.gds: layout/pump_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl \
		</dev/null >build/gds/pump_core.log 2>&1
	@test -s $@ || { tail -20 build/gds/pump_core.log; exit 1; }
	@tail -1 build/gds/pump_core.log

# ----------------------------------------------------------------- picture ---
layout-png: build/gds/pump_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/gds/pump_core.gds doc/pump_core_layout.png
