# ----------------------------------------------------------------------------
# pump_control.sdc  100 MHz constraints of the control logic
# ----------------------------------------------------------------------------

# clock
set clock_period 10.0
create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.2  [get_clocks clock]
set_clock_uncertainty -hold  0.05 [get_clocks clock]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drive and load
set data_inputs [get_ports {enable reset_n}]
set outputs     [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Enable and reset_n are asynchronous and only clear the registers. Their
# release is held to half a period, and they get no hold check, because the
# synchroniser takes the rise of enable and the other registers see no edge
# until two edges later.
set_input_delay 0.0 -clock clock $data_inputs
set_max_delay [expr {$clock_period / 2}] -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# The outputs drive the phase generator and the header gates, which take
# them within the same period.
set_output_delay -max 2.0 -clock clock $outputs
set_output_delay -min 0.0 -clock clock $outputs
