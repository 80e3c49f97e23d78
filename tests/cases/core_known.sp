core measure case: signals with known figures
* ----------------------------------------------------------------------------
* core_known.sp  known waveforms for the core figures
* ----------------------------------------------------------------------------
* Loaded window 1.0 to 1.4 us. Expected with DRIFT = 0 and RIPPLE = 20m:
* vout_v 7.0, vout_drift_mv 0, ripple_mv 40, v1_v 3.0, v2_v 4.5, v3_v 6.0,
* plate_pair_v the largest of the stage amplitudes. The two plates of a stage
* swing in opposite phases, and each stage also has a 3 V pair at 0.5 us,
* outside the window, which must not count.

.subckt fake_stage amp_a=1 amp_b=1
vspike  spike   0     pwl(0 0 0.49u 0 0.5u 3 0.51u 0)
vplate_a plate_a spike pulse(0 {amp_a} 1.005u 1n 1n 4n 10n)
vplate_b plate_b 0     pulse(0 {amp_b} 1u 1n 1n 4n 10n)
.ends fake_stage

.subckt fake_core
xstage1 fake_stage amp_a=AMP1A amp_b=AMP1B
xstage2 fake_stage amp_a=AMP2A amp_b=AMP2B
xstage3 fake_stage amp_a=AMP3A amp_b=AMP3B
xstage4 fake_stage amp_a=AMP4A amp_b=AMP4B
.ends fake_core

xcore fake_core

* stage nodes: v1 alternates by 0.2 V each half period about 3.0 V
vv1 v1 0 pulse(2.9 3.1 1u 1n 1n 4n 10n)
vv2 v2 0 4.5
vv3 v3 0 6.0

* output: ramp to 7 V, then DRIFT across the window, with a 2 * RIPPLE
* triangle of 100 ns period
vbase   vbase 0 pwl(0 0 0.5u 7 1u 7 1.4u {7 + DRIFT} 1.5u {7 + DRIFT})
vripple vout vbase pulse({-RIPPLE} {RIPPLE} 0.975u 50n 49.99n 10p 100n)

.control
set t_loaded_from = 1u
set t_loaded_to   = 1.4u
set t_stop        = 1.5u
tran 1n $t_stop
.endc

.include ROOT/benches/core_measure.spice
.end
