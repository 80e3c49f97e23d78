steps measure case: signals with known figures
* ----------------------------------------------------------------------------
* steps_known.sp  piecewise-constant plates and nodes in known windows
* ----------------------------------------------------------------------------
* Window k runs from k us to k + 1 us. Stage s holds plate_a at Sk{s} in
* window k and plate_b at 0, so the worst pair of window k is the largest of
* its four stages. Node n sits at n volts plus a tenth of the window number.

.subckt fake_stage plate_a plate_b a0=0 a1=0 a2=0
vplate_a plate_a 0 pwl(0 {a0} 0.999u {a0} 1.001u {a1} 1.999u {a1} 2.001u {a2} 3u {a2})
vplate_b plate_b 0 0
.ends fake_stage

.subckt fake_core
xstage1 xstage1_plate_a xstage1_plate_b fake_stage a0=S01 a1=S11 a2=S21
xstage2 xstage2_plate_a xstage2_plate_b fake_stage a0=S02 a1=S12 a2=S22
xstage3 xstage3_plate_a xstage3_plate_b fake_stage a0=S03 a1=S13 a2=S23
xstage4 xstage4_plate_a xstage4_plate_b fake_stage a0=S04 a1=S14 a2=S24
.ends fake_core

.subckt fake_top
xcore fake_core
vv1 v1 0 pwl(0 1 1u 1 1.001u 1.1 2u 1.1 2.001u 1.2 3u 1.2)
vv2 v2 0 pwl(0 2 1u 2 1.001u 2.1 2u 2.1 2.001u 2.2 3u 2.2)
vv3 v3 0 pwl(0 3 1u 3 1.001u 3.1 2u 3.1 2.001u 3.2 3u 3.2)
.ends fake_top

vout vout 0 pwl(0 4 1u 4 1.001u 4.1 2u 4.1 2.001u 4.2 3u 4.2)
xtop fake_top

.control
let edges = vector(4)
let edges[0] = 0
let edges[1] = 1u
let edges[2] = 2u
let edges[3] = 3u
set t_stop = 3u
tran 1n $t_stop
.endc

.include ROOT/benches/steps_measure.spice
.end
