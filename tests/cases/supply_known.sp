supply measure case: rails and header current with known figures
* ----------------------------------------------------------------------------
* supply_known.sp  known waveforms for the driver-supply figures
* ----------------------------------------------------------------------------
* Expected: vdrive_v 1.5, drop_pct 16.667 (1.8 V rail), vdrive_ripple_mv 100,
* first_segment_ma 0.9 (0.9 mA from 60 to 110 ns, 3 mA later).

vdd    vdd    0 1.8
vbase  vbase  0 pwl(0 0 50n 0.6 500n 1.5)
vtri   vdrive vbase pulse(-50m 50m 600n 5n 4.99n 10p 10n)

vheader vdd head 0
isink   head 0 pwl(0 0 50n 0 51n HEADER 110n HEADER 111n 3m)

.control
set t_first_from = 60n
set t_first_to   = 100n
set t_all_from   = 620n
set t_all_to     = 700n
set t_stop       = 700n
tran 1n STOP
.endc

.include ROOT/benches/supply_measure.spice
.end
