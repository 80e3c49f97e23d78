pump measure case: signals with known figures
* ----------------------------------------------------------------------------
* measure_known.sp  known waveforms for the pump figures
* ----------------------------------------------------------------------------
* Expected: vout_v 7.0, ripple_mv and ripple_window_mv 40, supply_mw 1.8,
* efficiency_pct 38.89, startup_ns 900, plate_pair_v and plate_pair_off_v the
* largest of AMP1..AMP4, vout_noload_v 8.0, discharge_ns 720, shutdown_ua 1000,
* forward_step_v the largest of BUMP0 - 0.1 (stage 1) and BUMP3 - 0.08
* (stage 4), which is -0.08 at stage 4 without bumps.

.subckt fake_stage plate_a plate_b amp=1
vplate_a plate_a 0 pulse(0 {amp} 1u 1n 1n 4n 10n)
vplate_b plate_b 0 0
.ends fake_stage

.subckt fake_core
xstage1 xstage1_plate_a xstage1_plate_b fake_stage amp=AMP1
xstage2 xstage2_plate_a xstage2_plate_b fake_stage amp=AMP2
xstage3 xstage3_plate_a xstage3_plate_b fake_stage amp=AMP3
xstage4 xstage4_plate_a xstage4_plate_b fake_stage amp=AMP4
.ends fake_core

* stage nodes 0.1 V apart below a fifth of the output each, which leaves
* -0.08 V on stage 4 while vout sits 20 mV low; BUMP0 lifts v0 at 50 ns and
* BUMP3 lifts v3 at 70 ns, both before the output ramps
.subckt fake_top base
xcore fake_core
bv0 v0 0 v = 0.2 * v(base) - 0.4 + v(bump0)
bv1 v1 0 v = 0.4 * v(base) - 0.3
bv2 v2 0 v = 0.6 * v(base) - 0.2
bv3 v3 0 v = 0.8 * v(base) - 0.1 + v(bump3)
vbump0 bump0 0 pulse(0 BUMP0 50n 1n 1n 8n 1)
vbump3 bump3 0 pulse(0 BUMP3 70n 1n 1n 8n 1)
.ends fake_top

* supply of 1 mA
vsupply vdd_pin 0 pwl(0 0 20n 1.8)
rsupply vdd_pin 0 1.8k

* enable at 100 ns, disable at 5 us
venable enable 0 pwl(0 0 100n 0 100.1n 1.8 5u 1.8 5.0001u 0)

* output: ramp to 7 V, 40 mV triangle, 8 V without load, linear fall
vbase   vbase 0 pwl(0 0 100n 0 1.1u 7 4u 7 4.5u 8 5u 8 5.8u 0 6.5u 0)
vripple vout vbase pulse(-20m 20m 3u 50n 50n 0 100n)
vload   vout sink 0
isink   sink 0 100u

xtop vbase fake_top

.control
set t_enable      = 100n
set t_loaded_from = 3.5u
set t_loaded_to   = 4u
set t_period      = 100n
set t_noload_from = 4.8u
set t_disable     = 5u
set t_idle_from   = 6.3u
set t_stop        = 6.5u
tran 1n $t_stop
.endc

.include ROOT/benches/pump_measure.spice
.include ROOT/benches/forward_step_measure.spice
.end
