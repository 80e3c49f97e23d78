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

4. Outcome
==========

Holding v0 back leaves the stage-1 refill without a supply, and v0 and v1
go below ground instead of lagging. The change was not kept, and no
figure of the forward step over a whole start-up was obtained.
