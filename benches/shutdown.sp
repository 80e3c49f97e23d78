shutdown bench: stack discharge from the no-load output
* ----------------------------------------------------------------------------
* shutdown.sp  one-tau discharge of the pumped stack
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_stage.spice
.include $ROOT/spice/pump_stage_stacked.spice
.include $ROOT/spice/pump_tubs.spice
.include $ROOT/spice/shutdown.spice

.param vdrive = {0.94 * vdd}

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
vpumping pumping 0 pwl(0 1 3u 1 3.0001u 0)
bdrive1  drive1_src 0 v = vdrive * (v(pumping) * v(phase1) + 1 - v(pumping))
bdrive2  drive2_src 0 v = vdrive * v(pumping) * v(phase2)
rdrive1  drive1_src drive1 50
rdrive2  drive2_src drive2 50
vdisch   discharge_pin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 3u 0 3.0001u {vdd})
rdisch   discharge_pin discharge 50

xcore     v0 v1 v2 v3 vout drive1 drive2 0 pump_core
xtubs     v0 v1 v2 v3 vout 0 pump_tubs
xshutdown discharge vdd v0 v1 v2 v3 vout 0 shutdown

* -------------------------------------------------------------------- load ---
cload vout 0 20p

* ------------------------------------------------------------ measurements ---
.save v(v0) v(v1) v(v2) v(v3) v(vout) v(discharge)

.options method=gear klu
.control
set t_discharge = 3u
set t_stop      = 4.2u

* Every node starts at 0 V with the stack discharged; the middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
tran 0.5n $t_stop uic
.endc

.include $ROOT/benches/shutdown_measure.spice

.end
