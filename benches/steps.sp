steps bench: supply and load steps on the pumping stack
* ----------------------------------------------------------------------------
* steps.sp  whole pump through a supply dip and a load step
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_top.spice
.include $ROOT/build/control/pump_control.spice

* ---------------------------------------------------------------- supplies ---
* The rail dips from its corner value to 1.7 V and back, with 10 ns edges.
vsupply vdd_pin 0   pwl(0 0 20n {vdd} 2u {vdd} 2.01u 1.7 2.5u 1.7 2.51u {vdd})
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
vclock  clock_pin  0 pulse(0 {vdd} 25n 100p 100p 4.9n 10n)
rclock  clock_pin  clock  50
vreset  reset_pin  0 pwl(0 0 40n 0 40.1n {vdd})
rreset  reset_pin  reset_n 50
venable enable_pin 0 pwl(0 0 60n 0 60.1n {vdd})
renable enable_pin enable 50

xtop clock reset_n enable vout ready vdd 0 pump_top

* -------------------------------------------------------------------- load ---
* 100 uA sink, off from 2.9 to 3.6 us and back with a 10 ns edge
cload   vout      0 20p
vload   vout      vout_sink 0
vloadon load_on   0 pwl(0 1 2.9u 1 2.901u 0 3.6u 0 3.61u 1)
bsink   vout_sink 0 i = 100u * v(load_on) * min(1, max(0, v(vout_sink) / 0.3))

* ------------------------------------------------------------ measurements ---
.save v(vout) v(xtop.v1) v(xtop.v2) v(xtop.v3)
.save v(xtop.xcore.xstage1_plate_a) v(xtop.xcore.xstage1_plate_b)
.save v(xtop.xcore.xstage2_plate_a) v(xtop.xcore.xstage2_plate_b)
.save v(xtop.xcore.xstage3_plate_a) v(xtop.xcore.xstage3_plate_b)
.save v(xtop.xcore.xstage4_plate_a) v(xtop.xcore.xstage4_plate_b)

.options method=gear klu
.control
* windows: steady, supply low, supply back, no load, load back
let edges = vector(6)
let edges[0] = 1.6u
let edges[1] = 2u
let edges[2] = 2.5u
let edges[3] = 2.9u
let edges[4] = 3.6u
let edges[5] = 4.2u
set t_stop = 4.2u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
tran 0.5n $t_stop uic
.endc

.include $ROOT/benches/steps_measure.spice
.include $ROOT/build/stress/steps_stress.spice

.end
