* ----------------------------------------------------------------------------
* pump_stage.spice  one cross-coupled pump stage
* ----------------------------------------------------------------------------

.subckt pump_stage vin vout drive1 drive2 vss

* recharge switches, isolated p-well on vin
XMNA plate_a plate_b vin vin sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58  ps=13.16 nrd=0.0483 nrs=0.0483                    $ Ron*C under 1 ns at ss_cold
XMNB plate_b plate_a vin vin sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58  ps=13.16 nrd=0.0483 nrs=0.0483                    $ mirror of XMNA

* transfer switches, n-well on vout
XMPA plate_a plate_b vout vout sky130_fd_pr__pfet_01v8     W=24 L=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121                    $ Vsg only about 1.3 V at ss_cold
XMPB plate_b plate_a vout vout sky130_fd_pr__pfet_01v8     W=24 L=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121                    $ mirror of XMPA

* plate capacitors, 2 x 1.5 pF units a plate
XCA0 plate_a drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24               $ droop 0.17 V at 100 uA
XCA1 plate_a drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCB0 plate_b drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCB1 plate_b drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

.ends pump_stage
