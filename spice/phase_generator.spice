* ----------------------------------------------------------------------------
* phase_generator.spice  non-overlapping two-phase clock with run gating
* ----------------------------------------------------------------------------

.subckt phase_generator clock run phase1 phase2 vdd vss

* clock input
XMNC   clock_b     clock      vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPC   clock_b     clock      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* phase requests
* With run low, set_a is forced high and set_b low, so the latch rests with
* phase1 high and phase2 low whatever the clock does, a stopped clock included.
XMNSA1 set_a       clock_b    set_a_stack vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSA2 set_a_stack run        vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSA1 set_a       clock_b    vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSA2 set_a       run        vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSB1 set_b       clock      vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSB2 set_b       run_hold_b vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSB1 set_b       clock      set_b_stack vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  nrd=0.0725 nrs=0.0725
XMPSB2 set_b_stack run_hold_b vdd         vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  nrd=0.0725 nrs=0.0725
XCSA   vdd         set_a_stack vdd        vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XCSB   vss         set_b_stack vss        vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* run hold for phase2
* The phase2 request outlives a falling run by about 1.6 ns, so a stop just
* after a falling clock edge ends phase2 with a full pulse at the plates instead
* of a runt. The delay comes from a weak pfet into a MOS capacitor. A long-gate
* pfet alone coupled the falling run into the node and drove it 0.5 V below
* ground at ss_cold, 2.2 V across the pfet.
XMNH1  run_late_b  run        vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPH1  run_late_b  run        vdd         vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69   $ slow release into XCH
XCH    vss         run_late_b vss         vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145  $ 34 fF hold capacitor
XMNH2  run_late    run_late_b vss         vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPH2  run_late    run_late_b vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNH3  run_hold_b  run_late   vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPH3  run_hold_b  run_late   vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* cross-coupled NAND pair
* Feedback is taken ahead of the output inverters, so the dead time is one NAND
* delay (61 ps at tt, 48 to 80 ps over corners, generator bench).
XMNA1  nand1       nand2      nand1_stack vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNA2  nand1_stack set_a      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPA1  nand1       set_a      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPA2  nand1       nand2      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNB1  nand2       nand1      nand2_stack vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNB2  nand2_stack set_b      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPB1  nand2       set_b      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPB2  nand2       nand1      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* phase outputs
XMNO1  phase1      nand1      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPO1  phase1      nand1      vdd         vdd sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058   $ drives 6.9 um of driver input
XMNO2  phase2      nand2      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPO2  phase2      nand2      vdd         vdd sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058   $ drives 6.9 um of driver input

.ends phase_generator
