* ----------------------------------------------------------------------------
* clock_driver.spice  two-stage plate driver on vdrive
* ----------------------------------------------------------------------------

.subckt clock_driver in out vdrive vss

* input stage
XMN1 n1  in vss    vss    sky130_fd_pr__nfet_01v8_lvt W=3  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  nrd=0.0967 nrs=0.0967   $ low threshold, rise not lagging
XMP1 n1  in vdrive vdrive sky130_fd_pr__pfet_01v8     W=8  L=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363   $ taper of 8 into the output

* output stage
* The plates lose charge while both stand in the middle of the swing, so the
* output passes it in about 0.2 ns, and the low-threshold nfet lets each fall
* lead the other drive's rise, for a crossing near 0.39 of the swing.
XMN2 out n1  vss    vss    sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=4
+ ad=3.625 as=5.4375 pd=26.16 ps=39.24 nrd=0.0116 nrs=0.0116                  $ fingers share drains
XMP2 out n1  vdrive vdrive sky130_fd_pr__pfet_01v8     W=60 L=0.15 nf=4
+ ad=8.7   as=13.05  pd=61.16 ps=91.74 nrd=0.00483 nrs=0.00483               $ 65 Ohm up, 36 Ohm down at tt

.ends clock_driver
