core bench: four-stage pump core at 100 uA from real plate drives
* ----------------------------------------------------------------------------
* core.sp  pump core alone from bench plate drives
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_stage.spice
.include $ROOT/spice/pump_stage_stacked.spice
.include $ROOT/spice/pump_tubs.spice

* ---------------------------------------------------------------- settings ---
* swing_ratio   plate swing over vdd, the header's drop at 100 uA
* soft_start    1 ramps the swing in eighths like the header, 0 starts at
*               the full swing
* ramp_step_ns  time between header segments
* rdrive        output resistance of the driver's output stage, 50 Ohm
*               between its pull-down (36 Ohm) and pull-up (65 Ohm) at tt
*               (0.1 V from either rail, clock_driver alone)
* rise_ns, fall_ns, gap_ns
*               source edges and the fall-to-rise offset, set so that the
*               drive nodes give 0.19 ns rise and 0.15 ns fall (10-90 %) and
*               cross at 0.40 of the swing at tt, as the real drivers do
*               with the core as load on the phases bench (0.19 and 0.15 ns,
*               crossing 0.39)
* load_ua       output sink
.param swing_ratio  = 0.94
.param soft_start   = 1
.param ramp_step_ns = 80
.param rdrive       = 50
.param rise_ns      = 0.25
.param fall_ns      = 0.17
.param gap_ns       = 0
.param load_ua      = 100

.param swing        = {swing_ratio * vdd}
.param t_run        = 20n
.param ramp_step    = {ramp_step_ns * 1n}
.param high_ns      = {5 - rise_ns - gap_ns}

* ---------------------------------------------------------------- supplies ---
* v0 comes from vdd through the input switch, held on as when discharge is
* low, so its resistance follows the corner and the current.
vsupply vdd_pin 0   {vdd}
rsupply vdd_pin vdd 0.5
XMIN v0 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
+ ad=20 as=20 pd=81 ps=81 nrd=0.0125 nrs=0.0125

* v0 decoupling of the shutdown block
XCV0A v0 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCV0B v0 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCV0C v0 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* ---------------------------------------------------------------- stimulus ---
* Soft start of the header, one eighth of the swing every ramp_step
vswing swing 0 pwl(
+ 0                     0
+ {t_run}               0
+ {t_run + 5n}          {swing * (soft_start * 1 / 8 + 1 - soft_start)}
+ {t_run + ramp_step}      {swing * (soft_start * 1 / 8 + 1 - soft_start)}
+ {t_run + ramp_step + 5n} {swing * (soft_start * 2 / 8 + 1 - soft_start)}
+ {t_run + 2 * ramp_step}      {swing * (soft_start * 2 / 8 + 1 - soft_start)}
+ {t_run + 2 * ramp_step + 5n} {swing * (soft_start * 3 / 8 + 1 - soft_start)}
+ {t_run + 3 * ramp_step}      {swing * (soft_start * 3 / 8 + 1 - soft_start)}
+ {t_run + 3 * ramp_step + 5n} {swing * (soft_start * 4 / 8 + 1 - soft_start)}
+ {t_run + 4 * ramp_step}      {swing * (soft_start * 4 / 8 + 1 - soft_start)}
+ {t_run + 4 * ramp_step + 5n} {swing * (soft_start * 5 / 8 + 1 - soft_start)}
+ {t_run + 5 * ramp_step}      {swing * (soft_start * 5 / 8 + 1 - soft_start)}
+ {t_run + 5 * ramp_step + 5n} {swing * (soft_start * 6 / 8 + 1 - soft_start)}
+ {t_run + 6 * ramp_step}      {swing * (soft_start * 6 / 8 + 1 - soft_start)}
+ {t_run + 6 * ramp_step + 5n} {swing * (soft_start * 7 / 8 + 1 - soft_start)}
+ {t_run + 7 * ramp_step}      {swing * (soft_start * 7 / 8 + 1 - soft_start)}
+ {t_run + 7 * ramp_step + 5n} {swing})

* Phases at 100 MHz. The falls are faster than the rises, as in the drivers,
* so the plates cross below mid-swing.
vphase1 phase1 0 pulse(0 1 {t_run} {rise_ns * 1n} {fall_ns * 1n} {high_ns * 1n} 10n)
vphase2 phase2 0 pulse(0 1 {t_run + 5n} {rise_ns * 1n} {fall_ns * 1n} {high_ns * 1n} 10n)

* plate drivers
bdrive1 source1 0 v = v(swing) * v(phase1)
bdrive2 source2 0 v = v(swing) * v(phase2)
rdrive1 source1 drive1 {rdrive}
rdrive2 source2 drive2 {rdrive}

* ------------------------------------------------------------------- core ---
xcore v0 v1 v2 v3 vout drive1 drive2 0 pump_core
xtubs v0 v1 v2 v3 vout 0 pump_tubs

* -------------------------------------------------------------------- load ---
* The sink fades below 0.3 V, so that a discharged output is never pulled
* negative.
cload vout      0 20p
vload vout      vout_sink 0
bsink vout_sink 0 i = {load_ua * 1u} * min(1, max(0, v(vout_sink) / 0.3))

* ------------------------------------------------------------ measurements ---
.save v(vout) v(v0) v(v1) v(v2) v(v3) v(drive1) v(drive2)
.save v(xcore.xstage1.plate_a) v(xcore.xstage1.plate_b)
.save v(xcore.xstage2.plate_a) v(xcore.xstage2.plate_b)
.save v(xcore.xstage3.plate_a) v(xcore.xstage3.plate_b)
.save v(xcore.xstage4.plate_a) v(xcore.xstage4.plate_b)

.options method=gear klu
.control
* ss_cold settles last, within 2 mV of its final output by 2.4 us
set t_loaded_from = 2.4u
set t_loaded_to   = 2.8u
set t_stop        = 2.8u

* Every node starts at 0 V with the stack discharged. The middle nodes of
* the series plate capacitors have no DC path, so no operating point is taken.
* The step caps the internal step. At 0.2 ns the plate pair read 9 mV low
* against a 0.02 ns run, at 0.05 ns 1 mV.
tran 0.05n $t_stop uic
.endc

.include $ROOT/benches/core_measure.spice

.end
