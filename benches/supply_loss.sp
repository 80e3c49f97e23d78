supply-loss bench: the rail ramps to zero while the pump runs
* ----------------------------------------------------------------------------
* supply_loss.sp  whole pump losing its supply while enabled
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_top.spice
.include $ROOT/build/control/pump_control.spice

* ---------------------------------------------------------------- supplies ---
* The rail falls from its corner value to zero over 1 us with enable still
* high, and stays there.
vsupply vdd_pin 0   pwl(0 0 20n {vdd} 2.7u {vdd} 3.7u 0)
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
* Clock, reset and enable come from the chip's own rail, so they fall with it.
bclock_level clock_level 0 v = v(vdd_pin)
vclock_run   clock_run   0 pulse(0 1 25n 100p 100p 4.9n 10n)
bclock       clock_pin   0 v = v(clock_run) * v(clock_level)
rclock       clock_pin   clock   50
breset       reset_pin   0 v = v(vdd_pin) * (time > 40n ? 1 : 0)
rreset       reset_pin   reset_n 50
benable      enable_pin  0 v = v(vdd_pin) * (time > 60n ? 1 : 0)
renable      enable_pin  enable  50

xtop clock reset_n enable vout ready vdd 0 pump_top

* -------------------------------------------------------------------- load ---
* 100 uA sink throughout; it fades below 0.3 V so that a discharged output
* is never pulled negative
cload   vout      0 20p
vload   vout      vout_sink 0
bsink   vout_sink 0 i = 100u * min(1, max(0, v(vout_sink) / 0.3))

* ------------------------------------------------------------ measurements ---
.save v(vout) v(vdd_pin) v(xtop.v0) v(xtop.v1) v(xtop.v2) v(xtop.v3)
.save v(xtop.xcore.xstage1_plate_a) v(xtop.xcore.xstage1_plate_b)
.save v(xtop.xcore.xstage2_plate_a) v(xtop.xcore.xstage2_plate_b)
.save v(xtop.xcore.xstage3_plate_a) v(xtop.xcore.xstage3_plate_b)
.save v(xtop.xcore.xstage4_plate_a) v(xtop.xcore.xstage4_plate_b)

.options method=gear klu
.control
* windows: pumping, rail falling, rail gone, held
let edges = vector(5)
let edges[0] = 2.3u
let edges[1] = 2.7u
let edges[2] = 3.7u
let edges[3] = 4.7u
let edges[4] = 5.2u
set t_stop = 5.2u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
tran 0.5n $t_stop 0 2n uic
.endc

.include $ROOT/benches/steps_measure.spice
.include $ROOT/benches/forward_step_measure.spice
.include $ROOT/build/stress/supply_loss_stress.spice
.include $ROOT/build/stress/supply_loss_held.spice

.end
