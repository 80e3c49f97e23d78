crossing measure case: whole-pump drive nets with known crossings
* ----------------------------------------------------------------------------
* crossing_known.sp  known drive waveforms under an xtop instance
* ----------------------------------------------------------------------------
* The test writes each drive as a PWL from 0 to 1.6 V. With the default edges
* every crossing sits at 0.375 of the swing (0.3 ns fall, 0.5 ns rise, both
* starting together).

.subckt drives
vdrive1 drive1 0 pwl(DRIVE1)
vdrive2 drive2 0 pwl(DRIVE2)
.ends drives

xtop drives

.control
set t_crossing_from = 20n
set t_crossing_to   = 80n
tran 5p STOP
.endc

.include ROOT/benches/crossing_measure.spice
.end
