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

.PHONY: all control extracted stress bench test pytest signoff pending clean control-bench crossings steps datasheet-plots reenable flip-flop-survey supply-loss

all: control layout extracted stress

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
build/extracted/cells.done: build/control/pump_control.spice signoff/pump.toml benches/pump_cells.toml
	rm -rf build/extracted
	signoff extract signoff/pump.toml $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u)
	touch $@

# The drawn core is simulated from its extraction, so the stress pairs are
# read from the same netlist.
build/extracted/pump_core.spice: build/gds/pump_core.gds build/extracted/cells.done signoff/pump.toml benches/pump_cells.toml
	signoff extract signoff/pump.toml pump_core

extracted: build/extracted/cells.done build/extracted/pump_core.spice

# ----------------------------------------------------------- stress pairs ---
STRESS_BENCHES := pump sequence phases supply divider comparator

# The divider holds no g5v0d10v5 device and the comparator only 1.8 V ones.
STRESS_CLASSES_divider    := --classes 1v8,mim
STRESS_CLASSES_comparator := --classes 1v8

build/stress/%_stress.spice: benches/%.sp spice/*.spice build/extracted/cells.done build/extracted/pump_core.spice scripts/stress_list.py
	$(PYTHON) scripts/stress_list.py $< spice/*.spice build/extracted/*.spice --root . $(STRESS_CLASSES_$*) -o $@

stress: $(STRESS_BENCHES:%=build/stress/%_stress.spice)

include layout/layout.mk
include flow/flow.mk
include model/model.mk

# ------------------------------------------------------------------ bench ---
# The main job: the whole pump at the typical corner, figures printed. Its
# configuration holds no rows, so it ends with status 0 once the figures are
# printed and fails when the simulation does; `make test` judges the rows.
bench: all
	@echo "bench: whole pump at tt (logic, extracted core), 4.8 us from enable to idle;"
	@echo "bench: one ngspice run of about 6 to 10 minutes, figures printed at its end"
	signoff sim benches/main.toml pump --corner tt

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

# -------------------------------------------------------- records outside CI ---
# Block benches at the crossings of the ranges, two runs at a time, and the
# whole pump at ff_hot through a supply dip and a load step.
CROSSING_BENCHES := core phases shutdown
CROSSING_CORNERS := ss_cold,ff_hot_1v7,ss_rc_high_cold,ss_rc_high_hot,ff_rc_low_cold,ff_rc_low_hot
CROSSING_COMMAND := signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/crossings

crossings:
	mkdir -p build
	$(CROSSING_COMMAND) | tee build/crossings.log
	$(PYTHON) scripts/crossing_table.py build/crossings.log --benches "$(CROSSING_BENCHES)" \
		--corners $(CROSSING_CORNERS) --netlist "extracted core" --command "$(CROSSING_COMMAND)" -o doc/crossings.rst

# Start-up and ripple plots of the datasheet, from the tt run of the last
# `make test` (PUMP_RUN=build/signoff/main.sim.pump/spec/pump/tt after `make bench`).
PUMP_RUN ?= build/signoff/pump/spec/pump/tt

datasheet-plots:
	$(if $(PLOT_LABEL),,$(error PLOT_LABEL must name the run that made the plots))
	$(PYTHON) scripts/datasheet_plots.py $(PUMP_RUN)/vout.raw --label "$(PLOT_LABEL)" \
		--startup doc/pump_startup.png --ripple doc/pump_ripple.png

# Re-enable during the discharge at four delays, on the core, tubs and
# shutdown with bench drives.
reenable: all
	signoff sim benches/crossings.toml reenable --corner tt,ff_hot --at t_off=40n,70n,150n,300n \
		-j 2 --out build/reenable | tee build/reenable.log

steps: all build/stress/steps_stress.spice
	signoff sim benches/records.toml steps --corner ff_hot --samples 0 | tee build/steps.log

# The rail ramped to zero with the pump enabled, at tt and ff_cold. The held
# pairs are those of the last 0.5 us, with the rail gone.
build/stress/supply_loss_stress.spice: benches/supply_loss.sp spice/*.spice build/extracted/cells.done build/extracted/pump_core.spice scripts/stress_list.py
	$(PYTHON) scripts/stress_list.py $< spice/*.spice build/extracted/*.spice --root . \
		--skip build/stress/supply_loss_held.spice -o $@

build/stress/supply_loss_held.spice: benches/supply_loss.sp spice/*.spice build/extracted/cells.done build/extracted/pump_core.spice scripts/stress_list.py
	$(PYTHON) scripts/stress_list.py $< spice/*.spice build/extracted/*.spice --root . \
		--skip build/stress/supply_loss_stress.spice --from 4.7e-6 --name held -o $@

supply-loss: all build/stress/supply_loss_stress.spice build/stress/supply_loss_held.spice
	signoff sim benches/records.toml supply_loss --corner tt,ff_cold --samples 0 -j 2 \
		--out build/supply_loss > build/supply_loss.log 2>&1; status=$$?; cat build/supply_loss.log; exit $$status

# ------------------------------------------------------- flip-flop survey ---
# Every kit flip-flop that can stand in for the logic's dfrtp_1, extracted and
# clocked side by side at the pump's corners, outside CI.
FLIP_FLOP_CORNERS := tt,ss_cold,ff_hot,ff_cold
FLIP_FLOP_COMMAND := signoff sim benches/flip_flops.toml flip_flops --corner $(FLIP_FLOP_CORNERS) --samples 0 -j 2 --out build/flip_flops/run

flip-flop-survey:
	rm -rf build/flip_flops
	signoff extract benches/flip_flops.toml $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' benches/flip_flops.toml | sort -u) \
		--out build/flip_flops/extract --to build/flip_flops/extracted
	$(PYTHON) scripts/stress_list.py benches/flip_flops.sp build/flip_flops/extracted/*.spice --root . \
		--classes 1v8 -o build/flip_flops/flip_flops_stress.spice
	$(FLIP_FLOP_COMMAND) > build/flip_flops.log 2>&1; status=$$?; cat build/flip_flops.log; exit $$status
	mkdir -p doc/attempts
	$(PYTHON) scripts/flip_flop_table.py build/flip_flops/run/spec/flip_flops --corners $(FLIP_FLOP_CORNERS) \
		--command "$(FLIP_FLOP_COMMAND)" -o doc/attempts/stress_1v8_flip_flop_survey.rst
