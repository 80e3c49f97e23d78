sequence measure case: signals with known figures
* ----------------------------------------------------------------------------
* sequence_known.sp  known waveforms for the mode-change figures
* ----------------------------------------------------------------------------
* Expected: vout_disable_v 7.0, vout_reenable_v 3.5, reenable_fraction 0.5,
* vout_stop_v 6.0, plate_pair_reenable_v the largest of REA1..REA4,
* plate_pair_stop_v the largest of STA1..STA4, stack_left_v the largest of
* LEFT1..LEFT3 and 0.15, run_left_v 0, forward_step_v the larger of 0.4732
* (stage 4, v3 against vout at 2.5 us) and FWD0 - 0.2004 (stage 1 at 501 ns).

.subckt fake_stage plate_a plate_b re=1 st=1
vplate_a plate_a 0 pwl(0 0 1.5u 0 1.501u {re} 2.3u {re} 2.301u 0)
vplate_b plate_b 0 pwl(0 0 2.6u 0 2.601u {st} 3.0u {st} 3.001u 0)
.ends fake_stage

.subckt fake_core
xstage1 xstage1_plate_a xstage1_plate_b fake_stage re=REA1 st=STA1
xstage2 xstage2_plate_a xstage2_plate_b fake_stage re=REA2 st=STA2
xstage3 xstage3_plate_a xstage3_plate_b fake_stage re=REA3 st=STA3
xstage4 xstage4_plate_a xstage4_plate_b fake_stage re=REA4 st=STA4
.ends fake_core

.subckt fake_top
xcore fake_core
vv0  v0  vb0 pulse(0 FWD0 500n 1n 1n 8n 1)
vb0  vb0 0 pwl(0 0 2.5u 1 3.5u 0 3.7u 0)
vv1  v1  0 pwl(0 0 2.5u 2 3.5u LEFT1 3.7u LEFT1)
vv2  v2  0 pwl(0 0 2.5u 4 3.5u LEFT2 3.7u LEFT2)
vv3  v3  0 pwl(0 0 2.5u 6 3.5u LEFT3 3.7u LEFT3)
vrun run 0 pwl(0 0 100n 0 101n 1.8 2.5u 1.8 2.501u 0)
.ends fake_top

* output: up to 7 V, halfway down at the re-enable, 6 V at the clock stop
vout vout 0 pwl(0 0 1.2u 7 1.4u 3.5 2.412u 6 3.5u 0.15 3.7u 0.15)

xtop fake_top

.control
set t_disable     = 1.2u
set t_reenable    = 1.4u
set t_clock_stop  = 2.412u
set t_stop_off    = 2.5u
set t_left_from   = 3.6u
set t_stop        = 3.7u
tran 1n $t_stop
.endc

.include ROOT/benches/sequence_measure.spice
.include ROOT/benches/forward_step_measure.spice
.end
