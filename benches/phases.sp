phases bench: phase generator and plate drivers into the plate loads
* ----------------------------------------------------------------------------
* phases.sp  phase generator and plate drivers through run
* ----------------------------------------------------------------------------

* -------------------------------------------------------------- plate load ---
* One drive's share of the core: stages 1 and 2 hang two units on the drive,
* stages 3 and 4 four units into the middle node of their series plates. The
* plates are held by the bench node, and the middle nodes get 1 GOhm so that
* the operating point exists.
.subckt plate_load drive plate
xs1a plate drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs1b plate drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs2a plate drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs2b plate drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3l0 mid3 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3l1 mid3 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3l2 mid3 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3l3 mid3 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3h0 plate mid3 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3h1 plate mid3 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3h2 plate mid3 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs3h3 plate mid3 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4l0 mid4 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4l1 mid4 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4l2 mid4 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4l3 mid4 drive sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4h0 plate mid4 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4h1 plate mid4 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4h2 plate mid4 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xs4h3 plate mid4 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
rmid3 mid3 plate 1g
rmid4 mid4 plate 1g
cbottom drive 0 167f
cwire   drive 0 80f
.ends plate_load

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
* 100 MHz clock through 50 Ohm with 100 ps edges. run rises 0.3 ns after
* the clock edge at 25 ns, as the control register launches it, and falls
* at 156 ns in the high half of the clock, where the phase2 hold ends with
* the clock high.
vclock  clock_pin 0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock  clock_pin clock 50
vrun    run_pin   0  pwl(0 0 25.3n 0 25.45n {vdd} 156n {vdd} 156.15n 0)
rrun    run_pin   run 2k

xphase  clock run phase1 phase2 vdd 0 phase_generator
xdrive1 phase1 drive1 vdrive 0 clock_driver
xdrive2 phase2 drive2 vdrive 0 clock_driver

* -------------------------------------------------------------------- load ---
xload1  drive1 plate1 plate_load
xload2  drive2 plate2 plate_load
cplate1 plate1 0 10n
rplate1 plate1 0 1meg
cplate2 plate2 0 10n
rplate2 plate2 0 1meg

* wire-load estimates of pump_top
cw_phase1 phase1 0 10f
cw_phase2 phase2 0 10f
cw_vdrive vdrive 0 60f
cw_run    run    0 5f

* ------------------------------------------------------------ measurements ---
.save v(clock) v(run) v(phase1) v(phase2) v(drive1) v(drive2) v(vdrive) v(vdd)

.options method=gear
.control
set num_threads = 1
set t_from = 45n
set t_to   = 145n
set t_half = 5n
set t_stop = 200n
tran 10p $t_stop
.endc

.include $ROOT/benches/phases_measure.spice
.include $ROOT/build/stress/phases_stress.spice

.end
