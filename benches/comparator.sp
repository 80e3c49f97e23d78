comparator bench: offset, decision time and idle current of the regulation comparator
* ----------------------------------------------------------------------------
* comparator.sp  offset, decision time and idle current
* ----------------------------------------------------------------------------

.include $ROOT/spice/regulation_comparator.spice

.param vref_level = 1.2

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0   {vdd}
rsupply vdd_pin vdd 0.5
vvref   vref    0   {vref_level}

* ---------------------------------------------------------------- stimulus ---
* 100 MHz clock with 100 ps edges through 50 Ohm. It stops high at 772.5 ns
* and falls at 972.5 ns to stay low.
vpulse clock_pulse 0 pulse(0 1 0 100p 100p 4.9n 10n)
vrun   clock_run   0 pwl(0 1 772.5n 1 772.51n 0)
vheld  clock_held  0 pwl(0 1 972.5n 1 972.6n 0)
bclock clock_src   0 v = vdd * (v(clock_run) * v(clock_pulse) + (1 - v(clock_run)) * v(clock_held))
rclock clock_src clock 50

* Sense ramps from 30 mV below vref to 30 mV above and back, 1 mV a half
* period, then swaps between 1 mV below and 1 mV above in the middle of a
* half period: up before a falling edge at 682.5 ns, down before a falling
* edge at 702.5 ns, up before a rising edge at 727.5 ns and down before a
* rising edge at 747.5 ns.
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

xcomparator clock sense vref above vdd 0 regulation_comparator

* -------------------------------------------------------------------- load ---
cabove above 0 5f

* ------------------------------------------------------------ measurements ---
.save v(clock) v(sense) v(vref) v(above) v(vdd) i(vsupply)

.options method=gear klu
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

.include $ROOT/benches/comparator_measure.spice
.include $ROOT/build/stress/comparator_stress.spice

.end
