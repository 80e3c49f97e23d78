* ----------------------------------------------------------------------------
* regulation_comparator.spice  clocked comparator deciding on both clock edges
* ----------------------------------------------------------------------------

.subckt regulation_comparator clock sense vref above vdd vss

* clock chain
* Each core turns its tail on one inverter delay before its precharge
* devices turn off, so the nodes are already falling when the precharge
* charge is released. Taken together with the drain capacitors, this keeps
* every node within 0.1 V of the rails.
XMK1N  clock_b  clock    vss      vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMK1P  clock_b  clock    vdd      vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nrd=0.3452 nrs=0.3452
XMK2N  clock_d  clock_b  vss      vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMK2P  clock_d  clock_b  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nrd=0.3452 nrs=0.3452
XMK3N  clock_e  clock_d  vss      vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMK3P  clock_e  clock_d  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nrd=0.3452 nrs=0.3452

* rising-edge core
* A StrongARM latch that evaluates while clock is high. set_r falls when
* sense is above vref, reset_r when it is below.
* The kit's charge partition draws part of the input channel charge from the
* drains when the tail turns on. With bare junctions the drains were lifted
* 0.5 V past vdd, so each drain carries a MOS capacitor.
* The precharge and equaliser devices are driven one inverter delay after the
* tail, and the equaliser keeps the high output from being coupled above vdd
* while the low one rises.
XMTr   tail_r   clock    vss      vss sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29  $ weak tail, so the input channels fill slowly
XMIrS  sdrain_r sense    tail_r   vss sky130_fd_pr__nfet_01v8     W=8    L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  nrd=0.0362 nrs=0.0362  $ 8 um2 each for offset
XMIrR  rdrain_r vref     tail_r   vss sky130_fd_pr__nfet_01v8     W=8    L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  nrd=0.0362 nrs=0.0362
XMNrS  set_r    reset_r  sdrain_r vss sky130_fd_pr__nfet_01v8     W=2    L=0.3  ad=0.58   as=0.58   pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  $ second-order offset, longer than minimum
XMNrR  reset_r  set_r    rdrain_r vss sky130_fd_pr__nfet_01v8     W=2    L=0.3  ad=0.58   as=0.58   pd=4.58   ps=4.58   nrd=0.145  nrs=0.145
XMPrS  set_r    reset_r  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58  $ small, acts only at the end of regeneration
XMPrR  reset_r  set_r    vdd      vdd sky130_fd_pr__pfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMCrS  set_r    clock_d  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905  $ minimum, precharges in well under 2 ns
XMCrR  reset_r  clock_d  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMDrS  sdrain_r clock_d  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMDrR  rdrain_r clock_d  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMEr   set_r    clock_d  reset_r  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905  $ equaliser
XCDrS  vss      sdrain_r vss      vss sky130_fd_pr__nfet_01v8     W=3    L=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   nrd=0.0967 nrs=0.0967  $ 51 fF
XCDrR  vss      rdrain_r vss      vss sky130_fd_pr__nfet_01v8     W=3    L=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   nrd=0.0967 nrs=0.0967
XCPrS  vss      set_r    vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29  $ 8.5 fF
XCPrR  vss      reset_r  vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29
XMBrSN up_r     set_r    vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMBrSP up_r     set_r    vdd      vdd sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29
XMBrRN down_r   reset_r  vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMBrRP down_r   reset_r  vdd      vdd sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29

* falling-edge core
* The same latch, evaluating while clock is low.
XMTf   tail_f   clock_b  vss      vss sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29  $ weak tail, so the input channels fill slowly
XMIfS  sdrain_f sense    tail_f   vss sky130_fd_pr__nfet_01v8     W=8    L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  nrd=0.0362 nrs=0.0362  $ 8 um2 each for offset
XMIfR  rdrain_f vref     tail_f   vss sky130_fd_pr__nfet_01v8     W=8    L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  nrd=0.0362 nrs=0.0362
XMNfS  set_f    reset_f  sdrain_f vss sky130_fd_pr__nfet_01v8     W=2    L=0.3  ad=0.58   as=0.58   pd=4.58   ps=4.58   nrd=0.145  nrs=0.145  $ second-order offset, longer than minimum
XMNfR  reset_f  set_f    rdrain_f vss sky130_fd_pr__nfet_01v8     W=2    L=0.3  ad=0.58   as=0.58   pd=4.58   ps=4.58   nrd=0.145  nrs=0.145
XMPfS  set_f    reset_f  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58  $ small, acts only at the end of regeneration
XMPfR  reset_f  set_f    vdd      vdd sky130_fd_pr__pfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMCfS  set_f    clock_e  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905  $ minimum, precharges in well under 2 ns
XMCfR  reset_f  clock_e  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMDfS  sdrain_f clock_e  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMDfR  rdrain_f clock_e  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMEf   set_f    clock_e  reset_f  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905  $ equaliser
XCDfS  vss      sdrain_f vss      vss sky130_fd_pr__nfet_01v8     W=3    L=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   nrd=0.0967 nrs=0.0967  $ 51 fF
XCDfR  vss      rdrain_f vss      vss sky130_fd_pr__nfet_01v8     W=3    L=2    ad=0.87   as=0.87   pd=6.58   ps=6.58   nrd=0.0967 nrs=0.0967
XCPfS  vss      set_f    vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29  $ 8.5 fF
XCPfR  vss      reset_f  vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29
XMBfSN up_f     set_f    vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMBfSP up_f     set_f    vdd      vdd sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29
XMBfRN down_f   reset_f  vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMBfRP down_f   reset_f  vdd      vdd sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29

* set-reset latch
* Each core output drives one inverter whose input is precharged high before
* every decision, so the latch state never loads the core. An earlier NAND
* latch on the core outputs loaded set and reset by the latch state and
* shifted the trip by more than 2 mV towards the held decision.
XMLN1  state    state_b  vss      vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMLP1  state    state_b  vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905  $ weak, overridden by the set and reset devices
XMLN2  state_b  state    vss      vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMLP2  state_b  state    vdd      vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nrd=0.6905 nrs=0.6905
XMSR   state_b  up_r     vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMSF   state_b  up_f     vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMRR   state    down_r   vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMRF   state    down_f   vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XCS    vss      state    vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29  $ damps the coupling from the set and reset gates
XCSB   vss      state_b  vss      vss sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29

* output
XMON   above    state_b  vss      vss sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   nrd=0.58   nrs=0.58
XMOP   above    state_b  vdd      vdd sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   nrd=0.29   nrs=0.29

.ends regulation_comparator
