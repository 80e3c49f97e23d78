======================================================
forward step attempt: input switch sourced from vdrive
======================================================

1. Change
=========

The pfet_g5v0d10v5 input switch was kept, with its source and n-well
moved from vdd to vdrive, so that v0 can only rise once the header has
lifted the plate rail. In a second form of the same idea the switch stayed
on vdd and its gate was ramped from vdd to ground by a source over 500 ns
(from 155 to 655 ns, from 300 to 800 ns and from 155 to 1155 ns), so that
v0 rises slowly while the stack pumps.

2. Run
======

The logic-free whole pump of the model bench (extracted core, fixed-
capacitor tub junctions, one header segment every 8 cycles) at tt, first
over 300 ns and then over the full 2.4 us.

3. Result
=========

With the switch on vdrive the forward step stayed at 0.24 V or less in
the first 300 ns, but v0 was pulled to -0.95 V and v1 to -0.33 V by 300 ns.
The stage-1 refill pair draws the charge of every plate swing from v0,
and a thick-oxide switch with a gate drive of only vdrive (0.9 to 1.1 V
while the first segments are on) cannot supply it. v1 below ground
forward-biases the deep n-well of stage 1 to the substrate, and the full
run had not finished after 43 minutes of CPU time (29 s for the unchanged
deck), when it was stopped. None of the three runs with a ramped gate
finished within 300 s, for the same reason: v0 floats before the switch
turns on and is pulled below ground by the first swings.

A third run of the same family held v0 at ground through an
nfet_g5v0d10v5 (W = 40 um, L = 0.5 um, gate from a source) from the
discharge release to 400 ns, with the header ramp of the present logic, and
then ramped the input switch's gate from vdd to ground over 300 ns. While
the hold was on, v0 stayed within 15 mV of ground and every stage output
stood above its input (v1 0.21 V, v2 0.47 V, v3 0.81 V and vout 1.31 V at
400 ns, tt). Once the hold released, v0 floated until the thick-oxide
switch began to conduct, fell to -0.64 V, and then rose to the rail within
about 100 ns while v1 stood at 0.25 V, a step of 1.44 V (1.50 V at ff_cold,
1.60 V at ss_cold).

4. Outcome
==========

Holding v0 back leaves the stage-1 refill without a supply, and v0 and v1
go below ground instead of lagging. A hold at ground keeps the tubs
reversed while the swing builds, but the hand-over to the input switch
must then raise v0 at a controlled rate with no floating interval. With
about 35 pF of stack and load behind stage 1 and 2fC = 0.6 mS, each 1 mV/ns
of v0 costs about 58 mV of stage-1 droop, so a ramp of the order of
300 ns would be needed, and the re-enable onto a charged stack must not
meet the hold. None of the changes was kept.
