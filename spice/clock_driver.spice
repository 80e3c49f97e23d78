* ----------------------------------------------------------------------------
* clock_driver.spice  tapered plate driver on vdrive
* ----------------------------------------------------------------------------

.subckt clock_driver in out vdrive vss

* stage 1
XMN1 n1  in vss    vss    sky130_fd_pr__nfet_01v8 W=1.9  L=0.15 ad=0.551  as=0.551  pd=4.38   ps=4.38   nrd=0.153    nrs=0.153
XMP1 n1  in vdrive vdrive sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  nrd=0.058    nrs=0.058

* stage 2
XMN2 n2  n1 vss    vss    sky130_fd_pr__nfet_01v8 W=7.5  L=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  nrd=0.0387   nrs=0.0387
XMP2 n2  n1 vdrive vdrive sky130_fd_pr__pfet_01v8 W=20   L=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  nrd=0.0145   nrs=0.0145

* stage 3
XMN3 n3  n2 vss    vss    sky130_fd_pr__nfet_01v8 W=30   L=0.15 ad=8.7    as=8.7    pd=60.58  ps=60.58  nrd=0.00967  nrs=0.00967
XMP3 n3  n2 vdrive vdrive sky130_fd_pr__pfet_01v8 W=80   L=0.15 ad=23.2   as=23.2   pd=160.6  ps=160.6  nrd=0.00362  nrs=0.00362

* output stage
* Twice the 60/150 um first cut, which gave 1.11 ns rise and 0.80 ns fall into
* 12.15 pF. Now 0.53 ns rise and 0.41 ns fall (block bench, tt), and the faster
* fall keeps the plate crossing below mid-swing.
XMN4 out n3 vss    vss    sky130_fd_pr__nfet_01v8 W=120  L=0.15 ad=34.8   as=34.8   pd=240.6  ps=240.6  nrd=0.00242  nrs=0.00242
XMP4 out n3 vdrive vdrive sky130_fd_pr__pfet_01v8 W=320  L=0.15 ad=92.8   as=92.8   pd=640.6  ps=640.6  nrd=0.000906 nrs=0.000906

.ends clock_driver
