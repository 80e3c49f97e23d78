phases bench: phase generator and plate drivers into the pumping core
* ----------------------------------------------------------------------------
* phases.sp  phase generator and plate drivers through run
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_stage.spice
.include $ROOT/spice/pump_stage_stacked.spice
.include $ROOT/spice/pump_tubs.spice
.include $ROOT/spice/shutdown.spice

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0    {vdd}
rsupply vdd_pin vdd  0.5

* every header segment on
vramp   ramp_pin 0   {vdd}
rramp0  ramp_pin ramp0 1k
rramp1  ramp_pin ramp1 1k
rramp2  ramp_pin ramp2 1k
rramp3  ramp_pin ramp3 1k
rramp4  ramp_pin ramp4 1k
rramp5  ramp_pin ramp5 1k
rramp6  ramp_pin ramp6 1k
rramp7  ramp_pin ramp7 1k

xsupply ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 vdd vdrive 0 driver_supply

* ---------------------------------------------------------------- stimulus ---
* clock_edge is the 10 to 90 % time of each clock edge, as the datasheet
* states it, so the linear source ramps over clock_edge / 0.8 and the default
* of 80 ps is a 100 ps ramp. The high time shrinks with the ramp to keep the
* 10 ns period and 50 % duty at the midpoints.
.param clock_edge = 80p
.param clock_ramp = {clock_edge / 0.8}
.param clock_high = {5n - clock_ramp}

* 100 MHz clock through 50 Ohm. The generator starts held with phase2 high,
* and run rises 0.2 ns after the first clock ramp ends, as the control
* register launches it, so the first edge comes from run. run falls 0.9 ns
* after the ramp at 145 ns ends, in the high half of the clock, and the
* generator holds phase1 high from there.
.param run_rise = {5n + clock_ramp + 0.2n}
.param run_fall = {145n + clock_ramp + 0.9n}

vclock  clock_pin 0  pulse(0 {vdd} 5n {clock_ramp} {clock_ramp} {clock_high} 10n)
rclock  clock_pin clock 50
vrun    run_pin   0  pwl(0 0 {run_rise} 0 {run_rise + 0.15n} {vdd} {run_fall} {vdd} {run_fall + 0.15n} 0)
rrun    run_pin   run 2k

xphase  clock run phase1 phase2 vdd 0 phase_generator
xdrive1 phase1 drive1 vdrive 0 clock_driver
xdrive2 phase2 drive2 vdrive 0 clock_driver

* -------------------------------------------------------------------- load ---
* The drawn core and its tubs pump 100 uA into 20 pF, fed through the input
* switch of the shutdown block, as in pump_top.
xcore     v0 v1 v2 v3 vout drive1 drive2 0 pump_core
xtubs     v0 v1 v2 v3 vout 0 pump_tubs
xshutdown discharge vdd v0 v1 v2 v3 vout 0 shutdown
vdischarge discharge 0 0
cload     vout 0 20p
iload     vout 0 100u

* wire-load estimates of pump_top
cw_phase1 phase1 0 10f
cw_phase2 phase2 0 10f
cw_drive1 drive1 0 40f
cw_drive2 drive2 0 40f
cw_vdrive vdrive 0 60f
cw_run    run    0 5f

* --------------------------------------------------------------- precharge ---
* The stack starts in its pumping state with drive2 high, so that a short
* run sees the load of steady pumping. Each stage adds stage_gain, fitted to
* runs of 2.7 us from a discharged stack at the three corners (1.384, 1.499
* and 1.601 V at 1.7, 1.8 and 1.9 V), and v0 sits 35 mV below vdd. The plate
* on the high drive holds its stage output and the other its input. The
* middle nodes of the series capacitors carry no charge, so each sits halfway
* between its ends. The latch starts with phase2 high. From this state the
* highest drive crossing came within 0.004 of the long runs (0.228, 0.226 and
* 0.296 against 0.227, 0.222 and 0.296 at tt, ss_cold and ff_hot). Nodes are
* named as in the schematic, which signoff maps onto the extracted core.
.param stage_gain = {1.089 * vdd - 0.468}
.param stage0 = {vdd - 0.035}
.param stage1 = {stage0 + stage_gain}
.param stage2 = {stage0 + 2 * stage_gain}
.param stage3 = {stage0 + 3 * stage_gain}
.param stage4 = {stage0 + 4 * stage_gain}

.ic v(v1)={stage1} v(v2)={stage2} v(v3)={stage3} v(vout)={stage4}
.ic v(xcore.xstage1.plate_a)={stage0} v(xcore.xstage1.plate_b)={stage1}
.ic v(xcore.xstage2.plate_a)={stage1} v(xcore.xstage2.plate_b)={stage2}
.ic v(xcore.xstage3.plate_a)={stage2} v(xcore.xstage3.plate_b)={stage3}
.ic v(xcore.xstage4.plate_a)={stage3} v(xcore.xstage4.plate_b)={stage4}
.ic v(xcore.xstage3.mid_a)={stage2 / 2} v(xcore.xstage3.mid_b)={(stage3 + vdd) / 2}
.ic v(xcore.xstage4.mid_a)={stage3 / 2} v(xcore.xstage4.mid_b)={(stage4 + vdd) / 2}
.ic v(xcore.mid_v2)={stage2 / 2} v(xcore.mid_v3)={stage3 / 2}
.ic v(xphase.nand1)={vdd} v(xphase.nand2)=0

* ------------------------------------------------------------ measurements ---
.save v(clock) v(run) v(phase1) v(phase2) v(drive1) v(drive2) v(vdrive) v(vdd) v(vout)

.options method=gear klu
.control
set num_threads = 1
set t_from = 35n
set t_to   = 135n
set t_half = 5n
set t_stop = 160n
tran 10p $t_stop
.endc

.include $ROOT/benches/phases_measure.spice
.include $ROOT/build/stress/phases_stress.spice

.end
