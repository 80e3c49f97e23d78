* ----------------------------------------------------------------------------
* model_cells_fake.spice  flat core and input switch of known values
* ----------------------------------------------------------------------------
* Plates on ideal capacitors and switches as resistors, named as in the
* extracted core. Expected, stage by stage:
*   1  C 3.0 pF, Cpar 0.1 pF, input switch 200 Ohm, output switch 300 Ohm
*   2  C 2.8 pF, Cpar 0.1 pF to ground and 0.05 pF between the plates, which
*      move apart, so 0.2 pF in all; switches 250 and 350 Ohm
*   3  upper 6.0 pF, lower 6.4 pF, 0.2 pF on the middle node and 0.1 pF on
*      the plate; switches 400 and 500 Ohm
*   4  as stage 3 with switches 450 and 550 Ohm
* The input switch of the shutdown block is 380 Ohm.

.subckt pump_core v0 v1 v2 v3 vout drive1 drive2 vss
C1A  xstage1_plate_a drive1 3p
C1B  xstage1_plate_b drive2 3p
CP1A xstage1_plate_a vss 0.1p
CP1B xstage1_plate_b vss 0.1p
RN1A xstage1_plate_a v0 200
RN1B xstage1_plate_b v0 200
RP1A xstage1_plate_a v1 300
RP1B xstage1_plate_b v1 300

C2A  xstage2_plate_a drive1 2.8p
C2B  xstage2_plate_b drive2 2.8p
CP2A xstage2_plate_a vss 0.1p
CP2B xstage2_plate_b vss 0.1p
CX2  xstage2_plate_a xstage2_plate_b 0.05p
RN2A xstage2_plate_a v1 250
RN2B xstage2_plate_b v1 250
RP2A xstage2_plate_a v2 350
RP2B xstage2_plate_b v2 350

CU3A xstage3_plate_a xstage3_mid_a 6p
CL3A xstage3_mid_a drive1 6.4p
CM3A xstage3_mid_a vss 0.2p
CP3A xstage3_plate_a vss 0.1p
CU3B xstage3_plate_b xstage3_mid_b 6p
CL3B xstage3_mid_b drive2 6.4p
CM3B xstage3_mid_b vss 0.2p
CP3B xstage3_plate_b vss 0.1p
RN3A xstage3_plate_a v2 400
RN3B xstage3_plate_b v2 400
RP3A xstage3_plate_a v3 500
RP3B xstage3_plate_b v3 500

CU4A xstage4_plate_a xstage4_mid_a 6p
CL4A xstage4_mid_a drive1 6.4p
CM4A xstage4_mid_a vss 0.2p
CP4A xstage4_plate_a vss 0.1p
CU4B xstage4_plate_b xstage4_mid_b 6p
CL4B xstage4_mid_b drive2 6.4p
CM4B xstage4_mid_b vss 0.2p
CP4B xstage4_plate_b vss 0.1p
RN4A xstage4_plate_a v3 450
RN4B xstage4_plate_b v3 450
RP4A xstage4_plate_a vout 550
RP4B xstage4_plate_b vout 550
.ends pump_core

.subckt shutdown discharge vdd v0 v1 v2 v3 vout vss
RIN vdd v0 380
.ends shutdown
