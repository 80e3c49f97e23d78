* ----------------------------------------------------------------------------
* pump_stage_stacked.spice  pump stage with series plate capacitors
* ----------------------------------------------------------------------------

.subckt pump_stage_stacked vin vout drive1 drive2 vss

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

* plate capacitors, two 6.0 pF arrays in series a plate
* Each dielectric holds about half the plate-to-drive voltage (3.7 V in the
* last stage), inside the 0 to 5 V range of the MIM model. The middle nodes
* have no DC path, because a resistor there would load the plate. Their
* charge is fixed by the initial state, so benches start the transient with
* uic from a discharged stack, which leaves zero charge on each middle node
* and splits the voltage evenly, as matched dielectric leakage does on
* silicon. An operating point needs a shunt (.option rshunt) instead.
XCAH0 plate_a mid_a  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24              $ 3.0 pF in series, 0.17 V droop
XCAH1 plate_a mid_a  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAH2 plate_a mid_a  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAH3 plate_a mid_a  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAL0 mid_a   drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAL1 mid_a   drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAL2 mid_a   drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCAL3 mid_a   drive1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBH0 plate_b mid_b  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBH1 plate_b mid_b  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBH2 plate_b mid_b  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBH3 plate_b mid_b  sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBL0 mid_b   drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBL1 mid_b   drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBL2 mid_b   drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCBL3 mid_b   drive2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

.ends pump_stage_stacked
