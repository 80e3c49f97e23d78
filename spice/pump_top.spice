* ----------------------------------------------------------------------------
* pump_top.spice  charge pump with control, drivers and shutdown
* ----------------------------------------------------------------------------

.subckt pump_top clock reset_n enable vout ready vdd vss

* control logic
xcontrol clock reset_n enable run discharge
+ ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ready vdd vss pump_control

* phases and plate drivers
xphase  clock run phase1 phase2 vdd vss phase_generator
xdrive1 phase1 drive1 vdrive vss clock_driver
xdrive2 phase2 drive2 vdrive vss clock_driver

* driver rail
xsupply ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 vdd vdrive vss driver_supply

* stack
xcore     v0 v1 v2 v3 vout drive1 drive2 vss pump_core
xtubs     v0 v1 v2 v3 vout vss pump_tubs
xshutdown discharge vdd v0 v1 v2 v3 vout vss shutdown

* wire-load estimates
* Top-level routing until the blocks are placed. Drive nets run beside the
* core (about 300 um of met2 each), the rest are short logic nets.
cw_phase1 phase1 vss 10f
cw_phase2 phase2 vss 10f
cw_drive1 drive1 vss 40f
cw_drive2 drive2 vss 40f
cw_vdrive vdrive vss 60f
cw_run    run    vss 5f
cw_disch  discharge vss 15f

.ends pump_top
