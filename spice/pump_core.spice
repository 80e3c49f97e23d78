* ----------------------------------------------------------------------------
* pump_core.spice  four-stage pump core, drawn and extracted
* ----------------------------------------------------------------------------

.subckt pump_core v0 v1 v2 v3 vout drive1 drive2 vss

* ---------------------------------------------------------------- stages ---
xstage1 v0 v1   drive1 drive2 vss pump_stage
xstage2 v1 v2   drive1 drive2 vss pump_stage
xstage3 v2 v3   drive1 drive2 vss pump_stage_stacked
xstage4 v3 vout drive1 drive2 vss pump_stage_stacked

* ------------------------------------------------- stage node decoupling ---
* About 0.9 pF on v1 to v3. Without it the plates of neighbouring stages
* meet on a node of a few tens of fF, and at ff_hot the stack was simulated
* falling into a period-two state with plate pairs of 2.6 V. v2 and v3 stand
* above the 5 V range of one MIM, so they take two units in series, whose
* middle node starts discharged like those of the stacked plates.
XCV1  v1     vss    sky130_fd_pr__cap_mim_m3_1 w=21 l=21                   $ 0.9 pF, v1 under 4 V
XCV2H v2     mid_v2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.8 pF, two in series
XCV2L mid_v2 vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3H v3     mid_v3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3L mid_v3 vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends pump_core
