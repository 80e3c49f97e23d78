* ----------------------------------------------------------------------------
* driver_supply.spice  segmented header and decoupling for vdrive
* ----------------------------------------------------------------------------

.subckt driver_supply ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 vdd vdrive vss

* segment gate drive
XMNG0  gate0    ramp0    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG0  gate0    ramp0    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG1  gate1    ramp1    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG1  gate1    ramp1    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG2  gate2    ramp2    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG2  gate2    ramp2    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG3  gate3    ramp3    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG3  gate3    ramp3    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG4  gate4    ramp4    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG4  gate4    ramp4    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG5  gate5    ramp5    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG5  gate5    ramp5    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG6  gate6    ramp6    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG6  gate6    ramp6    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29
XMNG7  gate7    ramp7    vss    vss    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
XMPG7  gate7    ramp7    vdd    vdd    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  nrd=0.29  nrs=0.29

* header segments
* Eight in parallel give 99 Ohm at 1 mA (block bench, tt). One alone gives
* 790 Ohm and 0.45 to 0.97 mA over corners, which sets the start-up current.
XMH0   vdrive   gate0    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH1   vdrive   gate1    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH2   vdrive   gate2    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH3   vdrive   gate3    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH4   vdrive   gate4    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH5   vdrive   gate5    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH6   vdrive   gate6    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XMH7   vdrive   gate7    vdd    vdd    sky130_fd_pr__pfet_01v8 W=5    L=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* decoupling
* Eight 50 x 10 um gates, 4000 um2 in all, give 31 pF at 1.69 V (block bench, tt).
XMD0   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD1   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD2   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD3   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD4   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD5   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD6   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058
XMD7   vss      vdrive   vss    vss    sky130_fd_pr__nfet_01v8 W=50   L=10   ad=14.5   as=14.5   pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058

.ends driver_supply
