* ----------------------------------------------------------------------------
* phase_generator.spice  non-overlapping two-phase clock, held while run is low
* ----------------------------------------------------------------------------

.subckt phase_generator clock run phase1 phase2 vdd vss

* clock input
XMNC   clock_b     clock      vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPC   clock_b     clock      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* run hold
* Both requests follow the clock for 1.3 ns after run falls (1.9 ns at
* ss_cold, 1.0 ns at ff_hot), so a transition that a clock edge has started
* before the stop ends with full pulses at the plates instead of a runt. The
* delay comes from a weak pfet into a MOS capacitor. A long-gate pfet alone
* coupled the falling run into the node and drove it 0.5 V below ground at
* ss_cold, 2.2 V across the pfet.
* A clock edge within about 20 ps of the end of the hold gives a request too
* short to flip the latch cleanly. The phases then show a runt of up to 0.4
* of vdd, which the drivers do not pass, or one slow edge.
XMNH1  run_late_b  run        vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPH1  run_late_b  run        vdd         vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69   $ slow release into XCH
XCH    vss         run_late_b vss         vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145  $ 34 fF hold capacitor
XMNH2  run_late    run_late_b vss         vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPH2  run_late    run_late_b vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29

* phase requests
* Each request is a NAND of its clock and the held run. With run low both
* stay high, which is the hold state of the latch, so the phases keep their
* levels and no edge reaches the plates at a disable, a stopped clock
* included. The run device sits at the rail of each stack, so the clock moves
* only the output side, and the MOS capacitor holds the stack node near
* ground when run falls with the clock device off.
XMNSA1 set_a       clock_b    set_a_stack vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSA2 set_a_stack run_late   vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSA1 set_a       clock_b    vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSA2 set_a       run_late   vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSB1 set_b       clock      set_b_stack vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNSB2 set_b_stack run_late   vss         vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSB1 set_b       clock      vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMPSB2 set_b       run_late   vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XCSA   vdd         set_a_stack vdd        vdd sky130_fd_pr__pfet_01v8 W=4    L=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  nrd=0.0725 nrs=0.0725  $ 34 fF, inverted with the node low
XCSB   vdd         set_b_stack vdd        vdd sky130_fd_pr__pfet_01v8 W=4    L=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  nrd=0.0725 nrs=0.0725  $ 34 fF, inverted with the node low

* request node loading
* Fast clock edges kicked set_a below ground by 0.09 V at ff, through the
* gate that switches it, before it moved. set_b now has the same gates and
* the same capacitor.
XCA    vdd         set_a      vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29    $ 8 fF on set_a
XCB    vdd         set_b      vdd         vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29    $ 8 fF on set_b

* cross-coupled NAND pair
* Feedback is taken ahead of the output inverters, so the dead time is one NAND
* delay (56 ps at tt, 38 ps at ff_hot and 81 ps at ss_cold, phases bench).
* A NAND output that is about to fall was lifted 0.13 V past vdd at ff_hot by
* the rising edge of the other NAND. The set pfets are therefore small, so
* that each NAND output rises slowly and its kick into the other is smaller.
XMNA1  nand1       nand2      nand1_stack vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNA2  nand1_stack set_a      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPA1  nand1       set_a      vdd         vdd sky130_fd_pr__pfet_01v8 W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  nrd=0.414 nrs=0.414   $ slower rise of nand1, less kick into nand2
XMPA2  nand1       nand2      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNB1  nand2       nand1      nand2_stack vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMNB2  nand2_stack set_b      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XCN2   vdd         nand2_stack vdd        vdd sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145   $ 17 fF, inverted with the node low
XMPB1  nand2       set_b      vdd         vdd sky130_fd_pr__pfet_01v8 W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  nrd=0.414 nrs=0.414   $ slower rise of nand2, less kick into nand1
XMPB2  nand2       nand1      vdd         vdd sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145

* phase outputs
XMNO1  phase1      nand1      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPO1  phase1      nand1      vdd         vdd sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058   $ drives 11 um of driver input
XMNO2  phase2      nand2      vss         vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  nrd=0.145 nrs=0.145
XMPO2  phase2      nand2      vdd         vdd sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058   $ drives 11 um of driver input

.ends phase_generator
