phases measure case: phases and drives with known edges
* ----------------------------------------------------------------------------
* phases_known.sp  known waveforms for the phases figures
* ----------------------------------------------------------------------------
* The test writes each waveform as a PWL. With the default edges the phases
* are 80 ps apart, the drives rise in 0.5 ns and fall in 0.3 ns from 0 to
* 1.6 V, and chain 2 is 50 ps slower than chain 1. Expected: crossing_fraction
* 0.4625 and crossing_lowest 0.3375 (0.5 - d / 0.8 ns, d = 30 ps at the clock
* rise, 130 ps at the fall), dead_time_ps 80, overlap_count 0, skew_ps 50,
* rise_ns 0.4, fall_ns 0.24.

vphase1 phase1 0 pwl(PHASE1)
vphase2 phase2 0 pwl(PHASE2)
vdrive1 drive1 0 pwl(DRIVE1)
vdrive2 drive2 0 pwl(DRIVE2)

.control
set t_from = 20n
set t_to   = 80n
set t_half = 5n
set t_stop = 100n
tran 5p STOP
.endc

.include ROOT/benches/phases_measure.spice
.end
