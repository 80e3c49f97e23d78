* ----------------------------------------------------------------------------
* pump_core.spice  four-stage pump core with wire-load estimates
* ----------------------------------------------------------------------------

.subckt pump_core v0 v1 v2 v3 vout drive1 drive2 vss

* ---------------------------------------------------------------- stages ---
xstage1 v0 v1   drive1 drive2 vss pump_stage         cplate=20f
xstage2 v1 v2   drive1 drive2 vss pump_stage         cplate=20f
xstage3 v2 v3   drive1 drive2 vss pump_stage_stacked cplate=20f cmid=56f
xstage4 v3 vout drive1 drive2 vss pump_stage_stacked cplate=20f cmid=56f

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

* ---------------------------------------------------- wire-load estimates ---
* Schematic only, replaced by extraction once the core is drawn. The MIM
* model has no bottom-plate capacitance, so it is added here from the metal3
* substrate coefficients of the Magic extraction rules (12.37 aF/um2 and
* 40.99 aF/um fringe). A 1.5 pF unit has a 27.52 um square of metal3, which
* gives 13.9 fF a unit. The upper arrays of stages 3 and 4 put their bottom
* plates on the middle nodes (cmid, 4 units). The plate routing (cplate) is
* a 60 um metal4 strap, the metal1 gate cross-over and side coupling.

* bottom plates on the drivers, 12 units a phase
CBP1  drive1 vss 167f
CBP2  drive2 vss 167f

* driver bus, 300 x 4 um of metal3
CWD1  drive1 vss 40f
CWD2  drive2 vss 40f

* stage nodes
CWV0  v0     vss 10f
CWV1  v1     vss 10f
CWV2  v2     vss 10f
CWV3  v3     vss 10f
CWVO  vout   vss 20f

.ends pump_core
