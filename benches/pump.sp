pump bench: enable, 100 uA load, load step, disable
* ----------------------------------------------------------------------------
* pump.sp  whole-pump bench through enable and disable
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_top.spice
.include $ROOT/build/control/pump_control.spice

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0   pwl(0 0 20n {vdd})
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
* 100 MHz clock, control inputs through 50 Ohm with 100 ps edges
vclock  clock_pin  0 pulse(0 {vdd} 25n 100p 100p 4.9n 10n)
rclock  clock_pin  clock  50
vreset  reset_pin  0 pwl(0 0 40n 0 40.1n {vdd})
rreset  reset_pin  reset_n 50
venable enable_pin 0 pwl(0 0 60n 0 60.1n {vdd} 3.8u {vdd} 3.8001u 0)
renable enable_pin enable 50

xtop clock reset_n enable vout ready vdd 0 pump_top

* -------------------------------------------------------------------- load ---
* 100 uA sink, stepped to zero at 2.9 us; it fades below 0.3 V so that a
* discharged output is never pulled negative
cload   vout      0 20p
vload   vout      vout_sink 0
vloadon load_on   0 pwl(0 1 2.9u 1 2.901u 0)
bsink   vout_sink 0 i = 100u * v(load_on) * min(1, max(0, v(vout_sink) / 0.3))

* ------------------------------------------------------------ measurements ---
.save v(vout) v(enable) v(vdd_pin) i(vsupply) i(vload) v(ready)
.save v(xtop.v0) v(xtop.v1) v(xtop.v2) v(xtop.v3)
.save v(xtop.xcore.xstage1_plate_a) v(xtop.xcore.xstage1_plate_b)
.save v(xtop.xcore.xstage2_plate_a) v(xtop.xcore.xstage2_plate_b)
.save v(xtop.xcore.xstage3_plate_a) v(xtop.xcore.xstage3_plate_b)
.save v(xtop.xcore.xstage4_plate_a) v(xtop.xcore.xstage4_plate_b)

.options method=gear klu
.control
set t_enable        = 60n
set t_loaded_from   = 2.5u
set t_loaded_to     = 2.9u
set t_period        = 10n
set t_noload_from   = 3.6u
set t_disable       = 3.8u
set t_idle_from     = 4.7u
set t_stop          = 4.8u
set t_crossing_from = 2.5u
set t_crossing_to   = 2.9u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
* The truncation error sets the step. A 2 ns cap in place of the 0.5 ns print
* step took 7 % fewer time points at tt (design notes, section 4.9).
tran 0.5n $t_stop 0 2n uic

* output for the datasheet's start-up and ripple plots
write vout.raw v(vout)
.endc

.include $ROOT/benches/pump_measure.spice
.include $ROOT/benches/forward_step_measure.spice
.include $ROOT/benches/crossing_measure.spice
.include $ROOT/build/stress/pump_stress.spice

.end
