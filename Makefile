# ----------------------------------------------------------------------------
# Makefile  build, bench and test the charge pump
# ----------------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK_ROOT
export TMPDIR := /tmp
export TERM   ?= xterm

.PHONY: all control stress bench test pytest signoff pending clean control-bench

all: control stress

# ------------------------------------------------------------------ logic ---
build/control/pump_control.json: rtl/pump_control.sv flow/synth.tcl
	mkdir -p build/control
	yosys -q -l build/control/synth.log -c flow/synth.tcl

build/control/pump_control.spice: build/control/pump_control.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< -o $@

control: build/control/pump_control.spice

# ------------------------------------------------------ extracted kit cells ---
# The kit cells of the logic are simulated from their extracted layout, so
# the stress pairs are read from the same netlists.
build/extracted/cells.done: build/control/pump_control.spice signoff/pump.toml
	rm -rf build/extracted
	signoff extract signoff/pump.toml $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u)
	touch $@

# ----------------------------------------------------------- stress pairs ---
build/stress/pump_stress.spice: benches/pump.sp spice/*.spice build/extracted/cells.done scripts/stress_list.py
	$(PYTHON) scripts/stress_list.py benches/pump.sp spice/*.spice build/extracted/*.spice --root . -o $@

stress: build/stress/pump_stress.spice

# ------------------------------------------------------------------ bench ---
# The main job: the whole pump at the typical corner, figures printed.
bench: all
	signoff sim signoff/pump.toml pump --corner tt --samples 0

# ------------------------------------------------------------------ tests ---
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------ logic bench ---
control-bench:
	@mkdir -p build/control
	@iverilog -g2012 -Wall -Wno-timescale -o build/control/pump_control_tb.vvp tb/pump_control_tb.sv rtl/pump_control.sv
	@vvp -n build/control/pump_control_tb.vvp
