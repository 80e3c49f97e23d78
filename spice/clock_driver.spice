* ----------------------------------------------------------------------------
* clock_driver.spice  plate driver on vdrive, two stages
* ----------------------------------------------------------------------------
* The plates lose charge wherever both of them stand between about 0.23 and
* 0.59 of the swing, where all four switches of a stage conduct, so the
* output must pass the middle of its swing fast; outside that band an edge
* may be slow. Two stages with a taper of about 8 do that for 0.4 pC of gate
* charge a period in both drivers, against 2.85 pC for the four-stage chain
* of 120/320 um before (design notes, section 2.9). The nfets are
* low-threshold, so the plates fall a little ahead of the other rising, and
* the drives cross near 0.39 of the swing at tt, where the charge lost in
* the core is least.

.subckt clock_driver in out vdrive vss

* input stage, on the phase generator's 2/5 um output inverter
XMN1 n1  in vss    vss    sky130_fd_pr__nfet_01v8_lvt W=3  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  nrd=0.0967 nrs=0.0967   $ turns the output pfet on
XMP1 n1  in vdrive vdrive sky130_fd_pr__pfet_01v8     W=8  L=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363   $ turns the output nfet on, ahead of the rise

* output stage, four fingers each, sharing their drains
XMN2 out n1  vss    vss    sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=4
+ ad=3.625 as=5.4375 pd=26.16 ps=39.24 nrd=0.0116 nrs=0.0116                  $ 12 pF of plates through the middle in about 0.2 ns
XMP2 out n1  vdrive vdrive sky130_fd_pr__pfet_01v8     W=60 L=0.15 nf=4
+ ad=8.7   as=13.05  pd=61.16 ps=91.74 nrd=0.00483 nrs=0.00483               $ 2.4 times the nfet, for a crossing below half the swing

.ends clock_driver
