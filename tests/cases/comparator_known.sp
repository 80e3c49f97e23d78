comparator measure case: signals with known figures
* ----------------------------------------------------------------------------
* comparator_known.sp  behavioural comparator with known trips and delays
* ----------------------------------------------------------------------------
* Clock, sense and windows are those of the bench. In the ramps above holds
* sense - vref at the last clock edge against the trip of that edge path and
* ramp (TRIP_RISE_UP, TRIP_FALL_UP, TRIP_RISE_DOWN, TRIP_FALL_DOWN, in mV).
* Odd trips for the rising-edge path and even ones for the falling-edge path
* fall midway between two decisions, so the measure finds them to 0.01 mV.
* In the decision window above follows each swap by its own delay (DELAY_*,
* in ns), and the supply carries IDLE_HIGH and IDLE_LOW (in nA) while the
* clock is stopped high and low.

.param vdd        = 1.8
.param vref_level = 1.2

* ---------------------------------------------------------------- supplies ---
vsupply vdd  0 {vdd}
vvref   vref 0 {vref_level}
iload   vdd  0 pwl(0 0 900n 0 901n {IDLE_HIGH * 1n} 1000n {IDLE_HIGH * 1n} 1001n {IDLE_LOW * 1n})

* ---------------------------------------------------------------- stimulus ---
vpulse clock_pulse 0 pulse(0 1 0 100p 100p 4.9n 10n)
vrun   clock_run   0 pwl(0 1 772.5n 1 772.51n 0)
vheld  clock_held  0 pwl(0 1 972.5n 1 972.6n 0)
bclock clock       0 v = vdd * (v(clock_run) * v(clock_pulse) + (1 - v(clock_run)) * v(clock_held))

vsense sense 0 pwl(
+ 0       {vref_level - 30m}
+ 20n     {vref_level - 30m}
+ 320n    {vref_level + 30m}
+ 340n    {vref_level + 30m}
+ 640n    {vref_level - 30m}
+ 660n    {vref_level - 30m}
+ 660.1n  {vref_level - 1m}
+ 682.45n {vref_level - 1m}
+ 682.55n {vref_level + 1m}
+ 702.45n {vref_level + 1m}
+ 702.55n {vref_level - 1m}
+ 727.45n {vref_level - 1m}
+ 727.55n {vref_level + 1m}
+ 747.45n {vref_level + 1m}
+ 747.55n {vref_level - 1m})

* ------------------------------------------------------------- comparator ---
.func ramp(t) = t < 20n ? -30m : t < 320n ? -30m + 60m * (t - 20n) / 300n : t < 340n ? 30m : t < 640n ? 30m - 60m * (t - 340n) / 300n : -30m
.func edge(t) = floor((t - 0.05n) / 5n) * 5n + 0.05n
.func trip(t, c) = 1m * (t < 330n ? (c > 0.9 ? TRIP_RISE_UP : TRIP_FALL_UP) : (c > 0.9 ? TRIP_RISE_DOWN : TRIP_FALL_DOWN))

vlate late 0 pwl(
+ 0                              0
+ {(685.05 + DELAY_FALL_UP) * 1n}      0
+ {(685.05 + DELAY_FALL_UP) * 1n + 2p} 1.8
+ {(705.05 + DELAY_FALL_DOWN) * 1n}      1.8
+ {(705.05 + DELAY_FALL_DOWN) * 1n + 2p} 0
+ {(730.05 + DELAY_RISE_UP) * 1n}      0
+ {(730.05 + DELAY_RISE_UP) * 1n + 2p} 1.8
+ {(750.05 + DELAY_RISE_DOWN) * 1n}      1.8
+ {(750.05 + DELAY_RISE_DOWN) * 1n + 2p} 0)

babove above 0 v = time < 655n ? 1.8 * (ramp(edge(time)) > trip(time, v(clock))) : v(late)

.control
set t_up_start       = 20n
set t_up_stop        = 320n
set t_down_start     = 340n
set t_down_stop      = 640n
set t_decision_start = 660n
set t_decision_stop  = 765n
set t_high_from      = 920n
set t_high_to        = 970n
set t_low_from       = 1120n
set t_low_to         = 1170n
set t_stop           = 1172n

tran 50p $t_stop
.endc

.include ROOT/benches/comparator_measure.spice
.end
