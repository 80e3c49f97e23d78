sequence bench: re-enable during a discharge, then a stopped clock and disable
* ----------------------------------------------------------------------------
* sequence.sp  whole-pump mode changes through re-enable and clock stop
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_top.spice
.include $ROOT/build/control/pump_control.spice

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0   pwl(0 0 20n {vdd})
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
* The clock stops low at 2.212 us, which leaves phase2 high and lets the
* output droop under the load until the disable that follows, which the
* phase generator must meet without moving the plates.
vclock_run clock_run 0 pulse(0 {vdd} 25n 100p 100p 4.9n 10n)
vclock_on  clock_on  0 pwl(0 1 2.212u 1 2.2121u 0)
bclock     clock_pin 0 v = v(clock_run) * v(clock_on)
rclock     clock_pin clock 50
vreset     reset_pin 0 pwl(0 0 40n 0 40.1n {vdd})
rreset     reset_pin reset_n 50
venable    enable_pin 0 pwl(0 0 60n 0 60.1n {vdd} 1u {vdd} 1.0001u 0
+                           1.2u 0 1.2001u {vdd} 2.3u {vdd} 2.3001u 0)
renable    enable_pin enable 50

xtop clock reset_n enable vout ready vdd 0 pump_top

* -------------------------------------------------------------------- load ---
* 100 uA sink throughout; it fades below 0.3 V so that a discharged output is
* never pulled negative
cload   vout      0 20p
vload   vout      vout_sink 0
bsink   vout_sink 0 i = 100u * min(1, max(0, v(vout_sink) / 0.3))

* ------------------------------------------------------------ measurements ---
.save v(vout) v(enable) v(vdd_pin) v(clock) v(ready)
.save v(xtop.v0) v(xtop.v1) v(xtop.v2) v(xtop.v3) v(xtop.run) v(xtop.discharge)
.save v(xtop.xcore.xstage1_plate_a) v(xtop.xcore.xstage1_plate_b)
.save v(xtop.xcore.xstage2_plate_a) v(xtop.xcore.xstage2_plate_b)
.save v(xtop.xcore.xstage3_plate_a) v(xtop.xcore.xstage3_plate_b)
.save v(xtop.xcore.xstage4_plate_a) v(xtop.xcore.xstage4_plate_b)

.options method=gear klu
.control
set t_disable     = 1u
set t_reenable    = 1.2u
set t_clock_stop  = 2.212u
set t_stop_off    = 2.3u
set t_left_from   = 3.4u
set t_stop        = 3.5u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
tran 0.5n $t_stop 0 2n uic
.endc

.include $ROOT/benches/sequence_measure.spice
.include $ROOT/benches/forward_step_measure.spice
.include $ROOT/build/stress/sequence_stress.spice

.end
