# ----------------------------------------------------------------------------
# config.mk  pump_control in the stock flow for sky130hd
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT     ?= /opt/pdk
KIT_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pump_control
export DESIGN_NICKNAME = pump_control
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pump_control.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pump_control.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Both checks are repaired to 0.1 ns past zero, so that the final slack
# after extraction does not hang on the estimate of the earlier steps.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The pins sit 4 um outside the core, clear of the vias of the power
# stripes at its edge. With the default 1 um, one met3 pin beside them
# kept the detailed router at two spacing violations for 26 iterations.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# per-corner slack report of the routed block
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# ----------------------------------------------------------------- cells ---
# The cell choice follows flow/synth.tcl, whose netlist the pump benches
# simulate: no set flip-flops, and no gates with three or more transistors
# in series, whose inner nodes were simulated past the 2.0 V pair limit.
# The adder map is cleared because the full adder is such a gate.
export ADDER_MAP_FILE :=

export DONT_USE_CELLS += *_hd__dfstp* *_hd__dfsbp* *_hd__dfbbp* *_hd__dfbbn*
export DONT_USE_CELLS += *_hd__*3_* *_hd__*3b_* *_hd__*4_* *_hd__*4b_* *_hd__*4bb_*
export DONT_USE_CELLS += *_hd__*211* *_hd__*311* *_hd__*2111* *_hd__*31* *_hd__*32*
export DONT_USE_CELLS += *_hd__*41* *_hd__*221* *_hd__*222* *_hd__*22o* *_hd__*22a*
export DONT_USE_CELLS += *_hd__fa_* *_hd__fah* *_hd__ha_*
