* ----------------------------------------------------------------------------
* output_divider.spice  compensated output divider with four selectable taps
* ----------------------------------------------------------------------------

.subckt output_divider vout select0 select1 select2 select3 sense vdd vss

* ------------------------------------------------------------ resistor string ---
* 67.5 units of 95.5 kOhm (W=0.35 L=95), 6.45 MOhm at tt and 5.2 MOhm at
* ss_cold. Every long segment is a whole number of units, so the taps hold
* their ratios across corners. tap0 sits at 13.5 units (0.2), mid at 40.5
* (0.6), and the three short resistors set taps 1 to 3.
*
* The poly of each unit couples 3.4 fF to its body. With every body on vss
* that charge is drawn through the string for tens of ns and the taps lag by
* up to 7 %. Each body is therefore tied to vout (an n-well shield) or to vss
* (substrate) so that, unit by unit, the share on vout follows the unit's
* place on the string. The string then divides its own coupling and needs
* no charge from the capacitors.

* vss to tap3, 12 units
XRL1   vss    low1   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL2   low1   low2   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL3   low2   low3   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL4   low3   low4   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL5   low4   low5   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL6   low5   low6   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL7   low6   low7   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL8   low7   low8   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL9   low8   low9   vout sky130_fd_pr__res_high_po W=0.35 L=95
XRL10  low9   low10  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL11  low10  low11  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRL12  low11  tap3   vss  sky130_fd_pr__res_high_po W=0.35 L=95

* taps 3 to 0, 0.4615, 0.4985 and 0.54 units
XRF3   tap3   tap2   vss  sky130_fd_pr__res_high_po W=0.35 L=43.325
XRF2   tap2   tap1   vss  sky130_fd_pr__res_high_po W=0.35 L=46.87
XRF1   tap1   tap0   vout sky130_fd_pr__res_high_po W=0.35 L=50.855

* tap0 to mid, 27 units
XRM1   tap0   mid1   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM2   mid1   mid2   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM3   mid2   mid3   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM4   mid3   mid4   vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM5   mid4   mid5   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM6   mid5   mid6   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM7   mid6   mid7   vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM8   mid7   mid8   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM9   mid8   mid9   vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM10  mid9   mid10  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM11  mid10  mid11  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM12  mid11  mid12  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM13  mid12  mid13  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM14  mid13  mid14  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM15  mid14  mid15  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM16  mid15  mid16  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM17  mid16  mid17  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM18  mid17  mid18  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM19  mid18  mid19  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM20  mid19  mid20  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM21  mid20  mid21  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM22  mid21  mid22  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM23  mid22  mid23  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM24  mid23  mid24  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM25  mid24  mid25  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRM26  mid25  mid26  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRM27  mid26  mid    vout sky130_fd_pr__res_high_po W=0.35 L=95

* mid to vout, 27 units
XRH1   mid    high1  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH2   high1  high2  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH3   high2  high3  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH4   high3  high4  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH5   high4  high5  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH6   high5  high6  vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH7   high6  high7  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH8   high7  high8  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH9   high8  high9  vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH10  high9  high10 vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH11  high10 high11 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH12  high11 high12 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH13  high12 high13 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH14  high13 high14 vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH15  high14 high15 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH16  high15 high16 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH17  high16 high17 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH18  high17 high18 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH19  high18 high19 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH20  high19 high20 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH21  high20 high21 vss  sky130_fd_pr__res_high_po W=0.35 L=95
XRH22  high21 high22 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH23  high22 high23 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH24  high23 high24 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH25  high24 high25 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH26  high25 high26 vout sky130_fd_pr__res_high_po W=0.35 L=95
XRH27  high26 vout   vout sky130_fd_pr__res_high_po W=0.35 L=95

* ------------------------------------------------------------ capacitor ladder ---
* The ladder sets the taps for the first microseconds after a step of vout.
* Every large capacitor is the same 10 x 10 um cell (206 fF), so the
* ratios hold when the MIM edge term moves with the corner. The small
* capacitors were trimmed in simulation against the switches and the poly
* coupling with a 5 fF load on sense, and the comparator load is fed from
* mid (see sense feed). No capacitor holds more than 3.8 V at vout = 9.5 V.

* vout to mid to tap0, 824 fF each way, 3.8 V each at 9.5 V
XCH0  mid   vout  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCH1  mid   vout  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCH2  mid   vout  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCH3  mid   vout  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCM0  tap0  mid   sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCM1  tap0  mid   sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCM2  tap0  mid   sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCM3  tap0  mid   sky130_fd_pr__cap_mim_m3_1 W=10    L=10

* tap0 to vss, 7 cells and a trim, 1.65 pF with the tap branches
XCA0  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA1  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA2  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA3  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA4  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA5  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCA6  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCAT  vss   tap0  sky130_fd_pr__cap_mim_m3_1 W=3.59  L=3.59   $ trim for the branches and the tap0 switch

* tap branches
* Each of taps 1 to 3 divides tap0 by its own pair, 4 cells down from
* tap0 and one capacitor to vss, so the 1 to 4 % steps between taps need
* no large capacitor between neighbours. The capacitor to vss is sized
* with the selected switch and the sense load on its tap.
XCU10 tap1  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU11 tap1  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU12 tap1  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU13 tap1  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCD1  vss   tap1  sky130_fd_pr__cap_mim_m3_1 W=3.58  L=3.58   $ tap1 at 0.96 of tap0
XCU20 tap2  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU21 tap2  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU22 tap2  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU23 tap2  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCD2  vss   tap2  sky130_fd_pr__cap_mim_m3_1 W=5.25  L=5.25   $ tap2 at 0.923 of tap0
XCU30 tap3  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU31 tap3  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU32 tap3  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCU33 tap3  tap0  sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCD3  vss   tap3  sky130_fd_pr__cap_mim_m3_1 W=6.74  L=6.74   $ tap3 at 0.889 of tap0

* ------------------------------------------------------------- sense feed ---
* The comparator gates and the switch drains load sense with about 100 fF,
* far more than the tap branches can carry. A capacitor from mid supplies
* their charge on a step of vout (C * (0.6 - 0.19) = 100 fF * 0.19), so the
* selected tap sees almost no load. It holds 3.8 V at vout = 9.5 V.
XCS0  sense mid   sky130_fd_pr__cap_mim_m3_1 W=4.85  L=4.85

* ------------------------------------------------------------ tap switches ---
* Transmission gates, the pfet carrying a tap near 1.2 V. The pfet is 4 um
* wide so that sense recovers from the comparator kickback within a clock
* phase, and its drain capacitance on each tap is part of the branch trims.
* The highest tap is 1.9 V at vout = 9.5 V, so no pair exceeds vdd by more
* than 0.2 V.

* tap0
XMNS0  tap0      select0   sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69   $ minimum, for the least capacitance on the tap
XMPS0  tap0      select_b0 sense vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725   $ carries the tap near 1.2 V and the comparator kickback
XMNI0  select_b0 select0   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69   $ local inverter for the pfet gate
XMPI0  select_b0 select0   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* tap1
XMNS1  tap1      select1   sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPS1  tap1      select_b1 sense vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMNI1  select_b1 select1   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPI1  select_b1 select1   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* tap2
XMNS2  tap2      select2   sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPS2  tap2      select_b2 sense vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMNI2  select_b2 select2   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPI2  select_b2 select2   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* tap3
XMNS3  tap3      select3   sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPS3  tap3      select_b3 sense vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMNI3  select_b3 select3   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69  nrs=0.69
XMPI3  select_b3 select3   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

.ends output_divider
