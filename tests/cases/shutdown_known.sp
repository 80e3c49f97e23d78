shutdown measure case: signals with known figures
* ----------------------------------------------------------------------------
* shutdown_known.sp  exponential falls with known time constants
* ----------------------------------------------------------------------------
* Every node holds its level until 1 us and then falls with its own time
* constant (TAU0..TAU4, in ns). With equal time constants the largest gap is
* the first one, 1.7 V at the discharge.

bv0   v0   0 v = time < 1u ? 1.8 : 1.8 * exp(-(time - 1u) / TAU0n)
bv1   v1   0 v = time < 1u ? 3.5 : 3.5 * exp(-(time - 1u) / TAU1n)
bv2   v2   0 v = time < 1u ? 5.2 : 5.2 * exp(-(time - 1u) / TAU2n)
bv3   v3   0 v = time < 1u ? 6.9 : 6.9 * exp(-(time - 1u) / TAU3n)
bvout vout 0 v = time < 1u ? 8.6 : 8.6 * exp(-(time - 1u) / TAU4n)

.control
set t_discharge = 1u
set t_stop      = 2.5u
tran 1n $t_stop
.endc

.include ROOT/benches/shutdown_measure.spice
.end
