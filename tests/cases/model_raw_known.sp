model raw case: a ramp in transient and an RC corner in AC
* ----------------------------------------------------------------------------
* model_raw_known.sp  known vectors for the model's raw-file reader
* ----------------------------------------------------------------------------
* Expected: plot 1 (transient) v(a) = 2 t / 1 us, so 1 V at 0.5 us;
* plot 2 (AC at the RC corner, 159.155 kHz) v(b) = 0.5 - 0.5j.

va a 0 pwl(0 0 1u 2) ac 1
r1 a b 1k
c1 b 0 1n

.control
set filetype=binary
set appendwrite
tran 10n 1u
write model_raw_known.raw v(a) v(b)
ac lin 1 159.1549k 159.1549k
write model_raw_known.raw v(a) v(b)
.endc
.end
