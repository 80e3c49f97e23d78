re-enable sweep: pumping resumes t_off after a disable
* ----------------------------------------------------------------------------
* reenable.sp  pumping resumed during the stack discharge
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_stage.spice
.include $ROOT/spice/pump_stage_stacked.spice
.include $ROOT/spice/pump_tubs.spice
.include $ROOT/spice/shutdown.spice

.param vdrive = {0.94 * vdd}
.param t_off = 70n

* t_off   time from the disable to the re-enable; the drives resume at the
*         full swing with no soft start, which is harsher than the header ramp

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0   {vdd}
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
* Plate drives with the driver's edges through its 50 Ohm, crossing at 0.40
* of the swing, as the real drivers do with the core as load (core bench
* settings). A crossing near the bottom lets the stack fall into its
* period-two state. At the disable the drives hold one of the two states that the phase
* generator can hold, drive1 high and drive2 low.
vphase1  phase1  0 pulse(0 1 5.2n 0.25n 0.17n 4.75n 10n)
vphase2  phase2  0 pulse(0 1 0.2n 0.25n 0.17n 4.75n 10n)
vpumping pumping 0 pwl(0 1 3u 1 3.0001u 0 {3u + t_off} 0 {3u + t_off + 0.1n} 1)
bdrive1  drive1_src 0 v = vdrive * (v(pumping) * v(phase1) + 1 - v(pumping))
bdrive2  drive2_src 0 v = vdrive * v(pumping) * v(phase2)
rdrive1  drive1_src drive1 50
rdrive2  drive2_src drive2 50
vdisch   discharge_pin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 3u 0 3.0001u {vdd} {3u + t_off} {vdd} {3u + t_off + 0.1n} 0)
rdisch   discharge_pin discharge 50

xcore     v0 v1 v2 v3 vout drive1 drive2 0 pump_core
xtubs     v0 v1 v2 v3 vout 0 pump_tubs
xshutdown discharge vdd v0 v1 v2 v3 vout 0 shutdown

* -------------------------------------------------------------------- load ---
cload vout 0 20p

* ------------------------------------------------------------ measurements ---
.save v(v0) v(v1) v(v2) v(v3) v(vout) v(discharge)
.save v(xcore.xstage1.plate_a) v(xcore.xstage1.plate_b) v(xcore.xstage2.plate_a) v(xcore.xstage2.plate_b)
.save v(xcore.xstage3.plate_a) v(xcore.xstage3.plate_b) v(xcore.xstage4.plate_a) v(xcore.xstage4.plate_b)

.options method=gear klu
.control
set t_discharge = 3u
set t_stop      = 3.6u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
tran 0.5n $t_stop uic
.endc

.control
let pair1 = abs(v(xcore.xstage1.plate_a) - v(xcore.xstage1.plate_b))
meas tran pair_1 max pair1 from=3.0001u to=3.6u
meas tran pre_1 max pair1 from=2.5u to=3u
let pair2 = abs(v(xcore.xstage2.plate_a) - v(xcore.xstage2.plate_b))
meas tran pair_2 max pair2 from=3.0001u to=3.6u
meas tran pre_2 max pair2 from=2.5u to=3u
let pair3 = abs(v(xcore.xstage3.plate_a) - v(xcore.xstage3.plate_b))
meas tran pair_3 max pair3 from=3.0001u to=3.6u
meas tran pre_3 max pair3 from=2.5u to=3u
let pair4 = abs(v(xcore.xstage4.plate_a) - v(xcore.xstage4.plate_b))
meas tran pair_4 max pair4 from=3.0001u to=3.6u
meas tran pre_4 max pair4 from=2.5u to=3u
echo "pairs_before = $&pre_1 $&pre_2 $&pre_3 $&pre_4"
echo "pairs_after = $&pair_1 $&pair_2 $&pair_3 $&pair_4"
.endc

.end
