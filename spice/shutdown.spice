* ----------------------------------------------------------------------------
* shutdown.spice  input switch and one-tau stack discharge
* ----------------------------------------------------------------------------

.subckt shutdown discharge vdd v0 v1 v2 v3 vout vss

* input switch
* Thick oxide because v0 is kicked above vdd by the stage-1 recharge pair.
XMIN v0 discharge vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5
+ ad=20 as=20 pd=81 ps=81 nrd=0.0125 nrs=0.0125                     $ about 380 Ohm at tt, v0 decoupled

* v0 decoupling, 3 x 1.70 pF
XCV0A v0 vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29                    $ holds v0 against the reverse charge
XCV0B v0 vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCV0C v0 vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* pull-downs, R x C(node) = 300 ns
* Node capacitance while the phases are held: v0 carries its 5.1 pF and one
* stage-1 plate, v1 to v3 one plate of each neighbouring stage and their
* 0.9 pF decoupling, and vout one
* stage-4 plate beside the 20 pF load. The switch stays near 2 % of its
* resistor, so the resistors set the time constant and the nodes fall together.
XMD0 d0 discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=2.5 as=2.5 pd=11 ps=11 nrd=0.1 nrs=0.1                           $ 0.8 kOhm at ss_cold
XRD0 v0 d0 vss sky130_fd_pr__res_high_po W=0.35 L=35.5                $ 36 kOhm into 8.3 pF
XMD1 d1 discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=2.5 as=2.5 pd=11 ps=11 nrd=0.1 nrs=0.1
XRD1 v1 d1 vss sky130_fd_pr__res_high_po W=0.35 L=41                  $ 42 kOhm into 7.2 pF
XMD2 d2 discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=2.5 as=2.5 pd=11 ps=11 nrd=0.1 nrs=0.1
XRD2 v2 d2 vss sky130_fd_pr__res_high_po W=0.35 L=41
XMD3 d3 discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=2.5 as=2.5 pd=11 ps=11 nrd=0.1 nrs=0.1
XRD3 v3 d3 vss sky130_fd_pr__res_high_po W=0.35 L=41
XMDOUT dout discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
+ ad=10 as=10 pd=41 ps=41 nrd=0.025 nrs=0.025                         $ 0.7 mA from 9.3 V without saturating
XRDOUT vout dout vss sky130_fd_pr__res_high_po W=0.35 L=12.7          $ 13 kOhm into 23.3 pF

.ends shutdown
