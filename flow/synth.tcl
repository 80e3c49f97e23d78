# ----------------------------------------------------------------------------
# synth.tcl  pump_control to sky130_fd_sc_hd gates
# ----------------------------------------------------------------------------
# Run from the repository root as `yosys -c flow/synth.tcl` once the output
# folder exists (CONTROL_DIR, default build/control), with TMPDIR=/tmp and
# TERM set, because abc hangs otherwise.

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir  [expr {[info exists ::env(CONTROL_DIR)] ? $::env(CONTROL_DIR) : "build/control"}]

# The lpflow cells are for power domains and the probe cells carry metal on
# every layer, so the place-and-route flow refuses both. The set flip-flops
# are left out because the dfstp slave node was simulated 0.48 V above vdd
# as its set releases, past the 2.0 V pair limit; a reset flip-flop with
# inverters stands in.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *dfstp* -dont_use *dfsbp* -dont_use *dfbbp* -dont_use *dfbbn*}

# Gates with three or more transistors in series are left out too. The inner
# nodes of such stacks were simulated up to 0.5 V past the rail at an input
# edge (2.33 V across an o31ai_1 pfet at tt), past the 2.0 V pair limit.
lappend dont_use -dont_use *_hd__*3_* -dont_use *_hd__*3b_* -dont_use *_hd__*4_*
lappend dont_use -dont_use *_hd__*4b_* -dont_use *_hd__*4bb_* -dont_use *_hd__*211*
lappend dont_use -dont_use *_hd__*311* -dont_use *_hd__*2111* -dont_use *_hd__*31* -dont_use *_hd__*32*
lappend dont_use -dont_use *_hd__*41* -dont_use *_hd__*221* -dont_use *_hd__*222* -dont_use *_hd__*22o* -dont_use *_hd__*22a*

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/pump_control.sv --top pump_control
hierarchy -check -top pump_control
synth -top pump_control -flatten

# map to the typical library
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -D 10000 -liberty $liberty
opt_clean -purge

# checks and reports
check -assert
tee -q -o $out_dir/pump_control.stat stat -liberty $liberty

# netlists, without the library cell views
select pump_control
write_json -selected $out_dir/pump_control.json
select -clear
write_verilog -noattr $out_dir/pump_control.v
