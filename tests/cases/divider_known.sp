divider measure case: signals with known figures
* ----------------------------------------------------------------------------
* divider_known.sp  behavioural vout and sense with known figures
* ----------------------------------------------------------------------------
* vout follows the bench's levels and steps. sense is vout times the tap's
* ratio (RATIO0..RATIO3) and, after each step, trails the ideal by an error
* that starts at LAG times the step and decays with time constant TAUUP or
* TAUDOWN (in ns), so it leaves the 1 % band at tau * ln(100 * LAG). String
* current is 1.25 uA at 6.75 V. A kick of KICK mV, 1 ns flat, follows every
* 5 ns clock edge. sense is read 0.2 ns before an edge, because the time step
* of this deck is 0.1 ns and the lag starts at the edge.

vout vout 0 pwl(
+ 0       6.0   2u       6.0   2.0001u  6.1   3u       6.1   3.0001u  6.0
+ 4.01u   6.0   4.02u    6.25  6u       6.25  6.0001u  6.35  7u       6.35  7.0001u  6.25
+ 8.01u   6.25  8.02u    6.5   10u      6.5   10.0001u 6.6   11u      6.6   11.0001u 6.5
+ 12.01u  6.5   12.02u   6.75  14u      6.75  14.0001u 6.85  15u      6.85  15.0001u 6.75
+ 16.01u  6.75  16.3u    9.5   18u      9.5)
rstring vout 0 5.4meg

bratio ratio 0 v = time < 4u ? RATIO0 : time < 8u ? RATIO1 : time < 12u ? RATIO2 : time < 16u ? RATIO3 : RATIO0
bstep  lag   0 v = (time > 2u && time < 3u) || (time > 6u && time < 7u) || (time > 10u && time < 11u) || (time > 14u && time < 15u) ?
+ -LAG * 0.1 * exp(-(time - floor(time / 1u) * 1u) / TAUUPn) : LAG * 0.1 * exp(-(time - floor(time / 1u) * 1u) / TAUDOWNn)
vkick  kick  0 pulse(0 KICKm 0 0.5n 0.5n 1n 5n)
bsense sense 0 v = v(ratio) * (v(vout) + (time > 2u && time < 16u ? v(lag) : 0)) + v(kick)

.control
set t_half      = 5n
set t_lead      = 0.2n
set t_kick_from = 1.9u
set t_kick_to   = 1.99u
set t_ratio     = ( 1.99u 5.99u 9.99u 13.99u )
set t_steps     = ( 2u 3u 6u 7u 10u 11u 14u 15u )
set t_hold      = 0.99u
set t_current   = 13.99u
set t_top       = 17.99u
set t_stop      = 18u
tran 0.1n $t_stop
.endc

.include ROOT/benches/divider_measure.spice
.end
