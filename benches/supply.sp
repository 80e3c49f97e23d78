supply bench: driver supply in steady pumping and at its first segment
* ----------------------------------------------------------------------------
* supply.sp  driver supply, all segments and the first segment alone
* ----------------------------------------------------------------------------
* Two copies of the drive path run side by side, each with its own supply.
* The steady copy has every header segment on and pumps a precharged core,
* which gives the header drop and the rail ripple. The start copy turns on
* only the first segment under a discharged core, as at enable, which gives
* the start-up current.

.include $ROOT/spice/pump_core.spice
.include $ROOT/spice/pump_stage.spice
.include $ROOT/spice/pump_stage_stacked.spice
.include $ROOT/spice/pump_tubs.spice
.include $ROOT/spice/shutdown.spice

* ---------------------------------------------------------------- stimulus ---
* 100 MHz clock, fed to each copy through 50 Ohm with 100 ps edges
vclock  clock_pin 0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* ------------------------------------------------------------- steady copy ---
vsupply vdd_pin 0    {vdd}
rsupply vdd_pin vdd  0.5
rclock  clock_pin clock 50
vrun    run_pin   0  {vdd}
rrun    run_pin   run 2k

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

xphase  clock run phase1 phase2 vdd 0 phase_generator
xdrive1 phase1 drive1 vdrive 0 clock_driver
xdrive2 phase2 drive2 vdrive 0 clock_driver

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

* The stack starts in its pumping state with drive2 high, set as in the
* phases bench, where a short run from it matched the drive crossing of runs
* of 2.7 us from a discharged stack.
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

* -------------------------------------------------------------- start copy ---
* run rises 0.3 ns after the clock edge at 15 ns and the first segment 0.3 ns
* after the next one. The other segments stay off.
vsupply_start vdd_start_pin 0 {vdd}
rsupply_start vdd_start_pin vdd_start 0.5
vheader       vdd_start vdd_head 0
rclock_start  clock_pin clock_start 50
vrun_start    run_start_pin 0 pwl(0 0 15.3n 0 15.45n {vdd})
rrun_start    run_start_pin run_start 2k

vramp_start   ramp_start_pin 0 pwl(0 0 25.35n 0 25.50n {vdd})
rramp_start0  ramp_start_pin ramp_start0 1k
xsupply_start ramp_start0 0 0 0 0 0 0 0 vdd_head vdrive_start 0 driver_supply

xphase_start  clock_start run_start phase1_start phase2_start vdd_start 0 phase_generator
xdrive1_start phase1_start drive1_start vdrive_start 0 clock_driver
xdrive2_start phase2_start drive2_start vdrive_start 0 clock_driver

xcore_start     v0_start v1_start v2_start v3_start vout_start drive1_start drive2_start 0 pump_core
xtubs_start     v0_start v1_start v2_start v3_start vout_start 0 pump_tubs
xshutdown_start discharge_start vdd_start v0_start v1_start v2_start v3_start vout_start 0 shutdown
vdischarge_start discharge_start 0 0
cload_start     vout_start 0 20p
vsink_start     vout_start vout_sink_start 0
bsink_start     vout_sink_start 0 i = 100u * min(1, max(0, v(vout_sink_start) / 0.3))

* wire-load estimates of pump_top
cw_phase1_start phase1_start 0 10f
cw_phase2_start phase2_start 0 10f
cw_drive1_start drive1_start 0 40f
cw_drive2_start drive2_start 0 40f
cw_vdrive_start vdrive_start 0 60f
cw_run_start    run_start    0 5f

* The discharge has just released the stack, so every stack node starts at
* 0 V, the drive rail is empty and the latch is held with phase1 high. The
* sink fades below 0.3 V, so that the discharged output is never pulled
* negative.
.ic v(v0_start)=0 v(v1_start)=0 v(v2_start)=0 v(v3_start)=0 v(vout_start)=0
.ic v(xcore_start.xstage1.plate_a)=0 v(xcore_start.xstage1.plate_b)=0
.ic v(xcore_start.xstage2.plate_a)=0 v(xcore_start.xstage2.plate_b)=0
.ic v(xcore_start.xstage3.plate_a)=0 v(xcore_start.xstage3.plate_b)=0
.ic v(xcore_start.xstage4.plate_a)=0 v(xcore_start.xstage4.plate_b)=0
.ic v(xcore_start.xstage3.mid_a)=0 v(xcore_start.xstage3.mid_b)=0
.ic v(xcore_start.xstage4.mid_a)=0 v(xcore_start.xstage4.mid_b)=0
.ic v(xcore_start.mid_v2)=0 v(xcore_start.mid_v3)=0
.ic v(vdrive_start)=0 v(xphase_start.nand1)=0 v(xphase_start.nand2)={vdd}

* ------------------------------------------------------------ measurements ---
.save v(vdd) v(vdrive) i(vheader) v(drive1) v(drive2) v(vdrive_start) v(vout_start)

.options method=gear klu
.control
set num_threads = 1
set t_first_from = 65n
set t_first_to   = 105n
set t_all_from   = 110n
set t_all_to     = 150n
set t_stop       = 150n
tran 20p $t_stop
.endc

.include $ROOT/benches/supply_measure.spice
.include $ROOT/build/stress/supply_stress.spice

.end
