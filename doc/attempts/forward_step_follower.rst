=============================================
forward step attempt: v0 bootstrapped from v1
=============================================

1. Change
=========

The input switch was replaced by an nfet_g5v0d10v5 source follower from
vdd with its gate on v1 (W = 40 um, L = 0.5 um), so that v0 stays one
threshold below v1, v0 = min(vdd, v1 - Vt).
Pumping lifts v1, the follower lifts v0 behind it, and stage 1 then adds
its gain on top, so the stack bootstraps itself up from ground.

2. Run
======

The logic-free whole pump of the model bench (extracted core, fixed-
capacitor tub junctions, one header segment every 8 cycles) at tt.

3. Result
=========

By 300 ns v0 stood at -0.66 V and v1 at -0.27 V, and ngspice stopped at
306 ns with a time step too small at the kit's substrate to deep n-well
diode of stage 1, which was forward-biased. The follower cannot conduct
while v1 is at ground, so the first plate swings draw the refill charge of
stage 1 from v0 and that of stage 2 from v1, and both go below ground.

4. Outcome
==========

The follower keeps v0 below v1 once the stack is pumping, but it has no
way to hold the bottom of the stack at ground before that. The change was
not kept.
