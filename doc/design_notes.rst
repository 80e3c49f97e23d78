=====================================
fatstage-pump design notes
=====================================

Each design failure met while building the pump is kept here with its cause
and its fix. Figures come from schematic simulations in ngspice, either block
benches run while designing or the pump bench (benches/pump.sp) through
``signoff sim``. Block benches are not part of the repository.

1. Pump core
============

1.1 Kit p-well diode stalls the simulator
-----------------------------------------

The kit's pw2dn diode, placed between the isolated p-well (stage input) and
the deep n-well (stage output), drove ngspice to femtosecond time steps, and
20 ns of a core bench did not finish in 5 minutes. As ngspice reads the
model, its series resistance divided by the drawn area is about 15 pOhm, so
the diode adds an internal node with a conductance near 1e11 S between two
live nodes. The first pump bench stalled the same way at 91 ns. The junction
is carried in pump_stage and pump_stage_stacked as its kit capacitance at
1.4 V reverse bias (24 fF). The junction is forward-biased at every enable
(datasheet, section 7), and the capacitance carries no forward current, so
the benches show the forward step but not its current. The substrate diode
(ps2dn) keeps the kit model, because one of its ends is the ground node.

1.2 Guessed initial voltages latch the stack
--------------------------------------------

A core bench started from .ic values near the expected stage voltages came up
with one plate of each stage held high, and plate pairs of 3.16 V. A
cross-coupled stage has a second stable state when its plates start apart.
Every bench starts from a discharged stack (uic, all nodes at 0 V), as the
pump does after reset.

1.3 Period-two state at a low plate crossing
--------------------------------------------

With ideal drives crossing low at ff, 1.9 V and 125 C, the stack fell into a
state in which v1 to v3 alternate from one half period to the next and plate
pairs reach 2.5 to 2.76 V. Drive1 drives plate_a of every stage, so each
stage node is shared in turn by two interleaved chains of plate capacitors,
held together only by v0, vout and the charge that the node carries across
an edge. When both plates of a stage are low together, the PMOS of the plate
that has just fallen stays on and drains the stage node into that plate, and
the two chains can settle at different voltages. This reading comes from the
node waveforms; device currents were not saved.

On the core bench (benches/core.sp, schematic, ff_hot, 6 us, no load, a
1 mA kick on v2) the stack returned to the balanced state at crossings of
10 % of the swing and above, and fell in by itself at 5 % and below, with
ideal or bench drives, with a 0.94 or full swing and with or without soft
start. Single plate capacitors in stages 3 and 4 changed nothing. The
0.9 pF decoupling on v1 to v3 moves the threshold: without it the bench
drives fell in at 14 %, and with 2.7 pF they held at 4.6 %. A supply dip of
0.4 V, a load step and a re-enable during a discharge all returned to the
balanced state, at 2.08 V with ideal drives crossing at 45 % and 1.88 V
with the bench drives crossing at 43 %. The phases bench first gave
crossings of 42 % (tt), 48 % (ff_hot) and 35 % (ss_cold), with a plate load
held at a bench node (section 4.7). With the drawn core pumping as its load
the real drivers cross at 23 % (tt and ss_cold) and 30 % (ff_hot), and at
17 % at the lowest edge of 20 mismatch draws at tt. That is above the 10 %
at which the balanced state still held, so the core was not changed, and the
rows phases_crossing_floor and phases_crossing_floor_mismatch hold the
lowest crossing to 10 % of the swing.

The whole pump ran once at ff_hot through a supply dip (1.9 to 1.7 V and
back, 10 ns edges) and a load step (100 uA to zero and back) with
benches/steps.sp (`make steps`, extracted core, commit 5008a84). The stage
nodes stayed evenly spaced in every window (v1 to vout 3.46, 5.07, 6.66 and
8.26 V steady, 3.19 to 7.67 V with the supply low), with no sign of the
period-two state. The largest plate pair was 1.84 V, just after the supply
returned to 1.9 V, and the core's largest 1.8 V pair 1.95 V. In the CI run
of the same commit the pump bench's plates crossed at 0.15 to 0.32 of the
swing (tt) and 0.25 to 0.38 (ff_hot).

The shutdown bench first drove the plates with edges that met at the bottom
of the swing, and at ff, 1.9 V, 125 C with low MIM capacitance (a crossing
run) it started the discharge from this state, with a 2.13 V step between v2
and v3. Its drives now cross at 43 % like the core bench, and the step is
1.59 V there.

1.4 Ripple from reverse conduction
----------------------------------

With ideal drives crossing low (50 ps gap, 0.5 ns edges) the core bench gave
75 mV of ripple at tt, above the 60 mV row, because both PMOS switches
conduct back from vout while both plates of a stage are low. With the real
phase generator and drivers, whose plates cross at about 43 % of the swing,
the pump bench gave 15.6 mV at tt. The ripple row is judged on the real
drivers only.

1.5 Tub junctions beside the drawn core
--------------------------------------

Magic's rules extract no tub junction and LVS refuses ideal elements, so the
p-well junction stand-ins and the deep n-well diodes left pump_stage and
pump_stage_stacked for pump_tubs, which pump_top and the core bench place
beside pump_core. The core's wire-load estimates were removed at the same
time, because the extraction of the drawn core now carries them. pump_tubs
first held the planned tub sizes (p-well 10 x 6 um, deep n-well 20 x 16 um),
about 70 % more substrate junction than the drawn 11.69 x 15.92 um deep
n-well. It now holds the drawn deep n-well (186.1 um2, 55.22 um of
perimeter). The p-well junction stays at 24 fF, the kit capacitance of the
drawn 9.63 x 6.20 um p-well at 1.4 V of reverse bias.

1.6 Input switch resistance
---------------------------

The input switch (pfet_g5v0d10v5, W = 40 um, L = 0.5 um) is about 380 Ohm
at tt, 425 Ohm at ss_cold and 373 Ohm at ff_hot for small currents, not the
50 Ohm that its comment in shutdown.spice claimed, which is now corrected. The core draws about
100 uA on average from v0, so v0 sits 33 to 38 mV below vdd on the core
bench, which uses the switch itself.

1.7 Tub junction as a conducting diode
--------------------------------------

The p-well to deep n-well junction of each stage is carried in pump_tubs as
a fixed 24 fF capacitor (section 1.1), which cannot show it conducting. It
was tried as the kit's pw2dn diode of the drawn p-well (59.7 um2, 31.66 um)
in series with a resistor standing for the p-well's spreading resistance,
on the whole pump without its logic as the model bench runs it (extracted
core, tt, start-up with one header segment every 8 cycles). With 100 Ohm
the first 150 ns took 100 s against 3.4 s for 300 ns with the capacitor,
and with 1 kOhm the steps fell further. With 1 mOhm the run stopped with a
time step too small at the stage-4 diode at 178 ns (tt) and at 250 ns
(ff_cold), and with 10 kOhm at 85 ns. Where it ran, the diode clamped the
stage-1 forward step at 0.73 V (tt), against 1.59 V with the capacitor.
The same diode in a plain test (1.8 V step through 380 Ohm, 5 pF on its
anode and 1 pF on its cathode) ran, with 24,175 time points in 300 ns for
100 Ohm. The capacitor stays, and the junction is instead held where it
cannot conduct: the rows pump_forward_step and sequence_forward_step hold
the largest v_k - v_k+1 of the whole pump and sequence benches to 0.3 V.

1.8 Forward-biased tubs at enable
---------------------------------

At enable the discharge is released and the input switch lifts v0 to the
rail two clock edges before run rises, while v1 is still discharged. The
first header segment turns on 8 cycles after run, and the stage-1 pfet
switches pass no charge until the swing exceeds their threshold, so v0 -
v1 reached 1.59 V at 91 ns at tt on the logic-free pump and stayed above
0.3 V for several hundred nanoseconds (1.58 V at ss_cold and 1.39 V at
ff_hot in the logic-free runs of the model bench of the CI run of commit
e2c5537). The charging current of the whole stack
then passes stage 1, and its output stays below its input until the swing
has grown past the droop that this current sets. Three changes were tried
on the logic-free pump, each recorded in doc/attempts: v0 tied to vdrive,
so that it rises with the swing (0.74 V at tt, 0.90 V at ss_cold), the
input switch sourced from vdrive or turned on slowly (v0 and v1 pulled
below ground, runs that did not finish), and v0 bootstrapped from v1 by an
nfet follower (v0 at -0.66 V and v1 at -0.27 V, stopped at 306 ns). None
held 0.3 V, so the input switch is unchanged and the two rows stand in
signoff/pending with their best figures. The start-up figures of the
benches therefore come from a circuit whose stage-1 junction would conduct
at enable in silicon. A start-up that brings v0 up no faster than the
stack behind it, for example by precharging v1 to v3 and vout from v0
through switches that stand off the pumped stack, is left open.

1.9 Supply lost while enabled
-----------------------------

The rail was ramped from its corner value to zero over 1 us with enable
high and 100 uA still drawn from the output, on the whole pump with its
logic (benches/supply_loss.sp, `make supply-loss`, extracted core). The
clock, reset_n and enable come from the same rail and fall with it. The
results at tt and ff_cold are listed below. The held pairs are those of
the last 0.5 us, 1 to 1.5 us after the rail reached zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Largest 1.8 V pair in a hand-written block, whole run (V)
     - 1.89 (phase generator)
     - 1.98 (phase generator)
   * - Largest 1.8 V pair in the pump core, whole run (V)
     - 1.79
     - 1.93
   * - Largest 1.8 V pair, held (V)
     - 1.27
     - 1.37
   * - Largest g5v0d10v5 pair, held (V)
     - 2.68
     - 2.86
   * - v1, v2, v3 and vout, held (V)
     - 1.50, 2.46, 1.43, 0.01
     - 1.62, 2.69, 1.70, 0.02
   * - Largest forward step of a tub, whole run (V)
     - 1.59 (stage 1, at enable)
     - 1.78 (stage 4, after the rail fell)

No 1.8 V device is held above 2.0 V, because the pump keeps clocking as the
rail falls, so v0 and the stage nodes fall together and no stage is left
holding its full gain across its switches. What stays charged is the middle
of the stack (v2 near 2.5 V), with the pull-downs off. The load draws the
output down faster than the pump can follow, so v3 stands 1.7 V above vout
and v2 up to 1.0 V above v3. In silicon those tub junctions conduct, so
the stack is left partly charged, with substrate injection as the rail
goes. No design change was made. The datasheet asks for enable or reset_n
low at least 1.5 us (five discharge time constants) before vdd leaves
1.7 V, so that the pull-downs empty the stack while the rail still drives
them.

2. Drive path
=============

2.1 Plate edges too slow
------------------------

The first-cut final inverter (nfet 60 um, pfet 150 um) gave a 1.11 ns rise
and a 0.80 ns fall into 12 pF, against a 0.5 ns target, because the pfet
carries about 140 uA/um against 390 uA/um for the nfet. The chain was doubled
to 120/320 um at the output.

2.2 Dead time too long
----------------------

Feedback taken from the phase outputs through delay inverters gave 103 to
127 ps of dead time at tt, with three gates in the loop. The feedback now
comes from the NAND outputs, which gives one NAND delay (61 ps at tt).

2.3 Runt phase at an asynchronous stop
--------------------------------------

With run forcing the phase2 request directly, a run fall up to 0.45 ns after
a clock falling edge cut phase2 short, and drive2 swung only to 0.5 to
1.4 V. A 1.6 ns hold on the phase2 request now lets a started pulse finish.

2.4 Hold node pulled below ground
---------------------------------

The first run hold was a long-gate pfet (0.42/3 um) into two small gates.
At ss_cold the pump bench put 2.22 V across that pfet, because a falling run
coupled through its large gate and drove the hold node about 0.5 V below
ground. The hold now uses a 0.42/0.5 um pfet into a 34 fF MOS capacitor. A
phase-generator block run gave a node minimum of -0.06 V and a hold of 1.9,
1.3 and 1.0 ns at ss, tt and ff (1.7, 1.8 and 1.9 V). A run-fall sweep of the
held-phase generator of section 2.7 placed run at 40 points of the clock
period at each corner.

2.5 Phase generator stack above the rail
----------------------------------------

The inner node of the two-high pfet stack of set_b was coupled past the
rail at the clock edges, and XMPSB2 (set_b to set_b_stack) saw 2.02 V at tt
and 2.06 V at ff_hot in the pump bench. The stack was reordered, with the
run hold device at the rail, and small MOS capacitors were put on the inner
nodes of both request stacks. On the phases bench
(benches/phases.sp, schematic) the largest pair in the generator fell from
2.07 to 2.03 V at ff_hot, which was still over the limit. Fast clock edges
also kicked set_a below ground and set_b above vdd by 0.09 V before they
moved, and a NAND output about to fall was lifted 0.13 V past vdd by the
rising edge of the other NAND. MOS capacitors of 8 fF now load set_a and
set_b, the stack nodes carry 34 fF, the NAND stack node of nand2 17 fF, and
the set pfets of the NANDs are 0.7 um wide, so each NAND output rises more
slowly. With the held-phase change of section 2.7 the largest pair of the
generator on the phases bench is 1.88 V (tt), 1.83 V (ss_cold) and 1.97 V
(ff_hot).

2.6 Stopped-clock disable swaps the plates
------------------------------------------

In the sequence bench (benches/sequence.sp, first on the schematic core at tt) the clock
stops low with enable high, so phase2 stays high and the output droops
under the 100 uA load for 90 ns. At the disable the phase generator parks
phase1 high and phase2 low, so every stage swaps its plates once more, and
the pair just after that edge is the normal pair plus the droop. Stage 4
reached 2.14 V (1.75 V plus 0.39 V of droop). In the clean-clone CI run of
commit bf0e40f, on the extracted core, it reached 2.08 V at tt and 2.14 V at
ff_hot. The longer the clock is
stopped, the larger the droop. The fix is a phase generator that holds its
last phases when run falls instead of forcing phase1 high, so that no edge
reaches the plates at a disable. A held state keeps the plates at their
levels as the nodes fall together, which is what the fix of review case R9
needs. It changes the sequence, and it is built as section 2.7 describes and
reviewed as recorded in the design review record, section 3. In the sequence
bench on the extracted core the stage-4 pair then stayed at 1.87 V at tt and
1.95 V at ff_hot, with 1.50 and 1.63 V at the stop.

2.7 Held phases at disable
--------------------------

Both requests of the latch are now NANDs of their clock and the held run,
set_a = NAND(clock_b, run_late) and set_b = NAND(clock, run_late), each with
the run device at the rail and a 34 fF MOS capacitor on its stack node. With
run low both requests are high, which is the hold state of the latch, so the
phases keep their last levels and no edge reaches the plates at a disable.
Either held state keeps one plate of every stage high while the stack
discharges, as review case R9 needs. The run hold (1.26 ns at tt, 1.89 ns at
ss_cold, 1.00 ns at ff_hot, from run to run_late) acts on both requests, so a
run fall just after a clock edge lets the started transition finish. The
set_b pfet stack and the run_hold_b inverter are gone.

On the phases bench the crossing and dead time of normal pumping are
unchanged (0.228, 0.226 and 0.296 of the swing, 56, 81 and 38 ps at tt,
ss_cold and ff_hot). A run-fall sweep in 0.25 ns steps across one period
(40 points at each corner) ended every started transition with full pulses,
with no overlap, and the latch always rested with one phase high. Fine
sweeps (238 runs) where run_late falls on a clock edge found a window of 15
to 25 ps in which the request is too short to flip the latch. The phases then
show runts of up to 0.39 of vdd, which the drivers do not pass (the drives
stay within 10 % of their rail), and just beyond it the latch flips slowly,
with the drives crossing at up to 0.50 of the swing at ff_hot. The final
state was always valid. The window comes from an asynchronous stop and is
not removed. A run rise from either held state, a clock stopped low or high
before run falls, and power-up with run low (the latch resolved near 1.0 V of
vdd with phase2 high) all started cleanly.

2.8 Slow clock edges
--------------------

A slow clock edge reaches the two requests of the latch at different
times. The set_a request follows the clock through the input inverter,
while the set_b NAND takes the clock itself and switches lower on a falling
edge. At each falling clock edge phase1 therefore falls well before the
set_b request releases phase2, and the dead time grows with the edge. On
the phases bench at ff_cold with 2.4 ns edges (10 to 90 %), set_a fell
236 ps after the clock's midpoint and set_b rose only at 415 ps. Phase2
then rose 80 ps after phase1 fell, against 45 ps at the rising edge, and
the drives crossed at 0.075 of the swing. The phases bench takes the edge
as the parameter clock_edge. With the schematic generator and drivers and
the extracted core, the lowest crossing at ff_cold was 0.181, 0.156, 0.120
and 0.095 with 80 ps, 1, 1.6 and 2 ns edges. It stayed at 0.19 or above at
ss_cold and ff_hot up to 2 ns, and fell to 0.164 at tt at 2 ns. The
highest crossing (0.19 to 0.30), the overlap (none) and the driver stress
(1.95 V at most) did not change. The generator's largest pair rose from
1.978 to 2.001 V at ff_cold between 80 ps and 2.4 ns. Over 20 mismatch
draws at 1 ns the lowest crossing was 0.164 at tt and 0.120 at ff_cold,
and at 1.6 ns it fell to 0.073 at ff_cold. The maximum edge is therefore
set at 1 ns and held by the rows that end in _slow_edge. An inverter pair
that squares the clock ahead of the generator (0.42/0.84 um, schematic,
not adopted) held the lowest crossing at 0.17 or above at 2.4 ns. It
raised the largest pair at 100 ps edges to 1.987 V at ff_cold, and larger
sizes exceeded 2.0 V.

2.9 Drivers sized for efficiency
--------------------------------

In the clean-clone CI run of commit afda48a the header carried 7.08 pC a
period at tt besides the pumped charge (the model bench's drive charge),
1.27 mW of the 2.21 mW supply, and the pump gave 35.0 % (35.2 % without
the logic). Ammeters in the driver's rails split the header's charge a
period (drive run of the model bench, decks of that run, plain ngspice,
outside signoff): the first three stages of both drivers took 2.85 pC, and
the output stages 8.09 pC, of which 3.87 pC was the charge that the held
stages passed. The other 4.22 pC that the output stages passed went into
the drains of the output stages, through them as crowbar current, and
into the core's parasitics and plate crossings.

That last part is mostly the core's. With both drivers replaced by ideal
switches (ngspice sw, same held core, plain ngspice outside signoff) the
drive charge was 3.47 to 3.89 pC over on-resistances of 20 to 160 Ohm,
equal or unequal up and down. Equal: 3.89 with 20 Ohm (crossing 0.10),
3.62 with 40 Ohm (0.28), 3.56 with 80 Ohm (0.43) and 3.72 with 160 Ohm
(0.47). Unequal (up, down): 3.86 with 40 and 20 Ohm (0.10), 3.67 with 80
and 40 Ohm (0.26), 3.58 with 20 and 40 Ohm (0.30), 3.52 with 80 and
160 Ohm (0.56), and the least, 3.47, with 40 and 80 Ohm (0.49).
It is the charge of the drive nodes' parasitics (173 and 181 fF to ground
and 44 fF between the two drives in the extraction), of the plates' own
parasitics (97 to 131 fF each), and of the plate crossings. While both
plates of a stage stand between about 0.23 and 0.59 of the swing all four
of its switches conduct; below that band the output switches draw charge
back from the stage output into both plates, above it the input switches
push charge back into the stage input. The logic-free whole pump with
ideal switches gave 48.2 to 50.0 % at tt (50.0 % with 40 Ohm, 49.5 % with
80 Ohm and 48.2 % with 160 Ohm), about what driver sizing can reach with
this core.

Three attempts are recorded in doc/attempts: smaller four-stage chains
(best 4.39 pC, 44.67 %), a two-stage chain whose crossing was moved by a
skew in the driver or the phase generator (any delay that moved the
crossing away from about 0.4 to 0.48 cost charge), and a break-before-make
gate drive (the slow gates cost more in the core than they saved). The
driver kept is two stages: an input inverter of 3/8 um and an output stage
of 25/60 um in four fingers, with low-threshold nfets
(sky130_fd_pr__nfet_01v8_lvt), which make the fall lead the rise a little
and place the crossing near 0.39 at tt. The fingers share their drains
and cut the drain charge. Its output resistance 0.1 V from either rail is
36 Ohm down and 65 Ohm up at tt (33 and 75 Ohm at ss_cold, 41 and 58 Ohm
at ff_hot), against 8 to 12 Ohm before.

Single-corner runs of signoff sim on this change (schematic drivers and
generator, extracted core):

- model bench at tt: drive charge 4.09 pC a period (phase generator
  0.239 pC), efficiency 45.69 % without the logic (model 45.82 %), output
  7.698 V;
- pump bench at tt, with the logic: efficiency 45.36 %, supply 1.698 mW,
  output 7.704 V, start-up 1026 ns, ripple 12.8 mV, largest 1.8 V pair of
  the core 1.68 V and of the drivers 1.82 V (1.79 and 1.93 V before);
- phases bench, 20 draws at each corner: crossing 0.389 at tt (0.372 to
  0.395 over the draws, 0.369 to 0.391 with 1 ns clock edges), 0.456 at
  ff_hot (0.443 to 0.460, 0.438 with 1 ns edges), 0.322 at ss_cold and
  0.376 at ff_cold (0.297 to 0.380 over the draws of both, 0.297 with 1 ns
  edges); largest driver pair 1.93 V at ff_cold; drive edges 0.19 ns up and
  0.15 ns down at tt (10 to 90 %, against 0.064 and 0.061 ns before), dead
  time 54 ps at tt and 37 ps at ff_hot.

The clean-clone CI run of commit 6da2ee6 gave the same figures at tt and
those of section 2.11 at every corner.

The drive charge row (4.0 pC, the plan's budget) stays pending with
4.09 pC: the core alone takes 3.5 pC or more, and the drivers' input
stages and output gates about 0.4 pC. Other sizes near this one gave the
same: 22/55 um 4.09 pC and 45.75 %, 20/50 um 4.10 pC and 45.75 %, 2.5/7
with 25/60 um 4.17 pC and 45.45 % (logic-free pump, decks of the model
bench run above).

The dead time was not widened. The slower drive edges raised the crossing
from 0.23 to 0.39 at tt, which is where the core loses least; a wider dead
time lowers it again and costs charge (the crossing-skew record: 0.32 for
4.72 pC and 43.3 %, 0.19 for 6.00 pC and 40.3 %). The crossing stays
between 0.30 and 0.46 at every corner, in every draw and with 1 ns clock
edges, inside the 0.1 to 0.5 of the phases rows, and far above the 5 % at
which the period-two state appears (section 1.3). At the six crossings of
the ranges it lay between 0.32 and 0.45 (doc/crossings.rst). A weaker
output pfet in the phase generator delays each phase's rise behind the
other's fall, which widens the dead time; it is the generator case of the
crossing-skew record. No sweep of the latch's own delay was run.

The core, shutdown and reenable benches drive the plates from sources
through a resistor. They now use 50 Ohm and edges that give 0.19 and
0.15 ns at the drive nodes with a crossing of 0.40 (core bench at tt), as
the new drivers do; they used 10 Ohm and 0.53 and 0.41 ns before.

2.10 The rest of the loss
-------------------------

From the same runs at tt (model bench breakdown, pump bench):

- Header drop. The header dropped 6 % at 100 uA with the old drivers and
  now drops 4.4 % (supply bench at tt, 3.9 to 4.8 % over the corners). Its
  loss does not set the efficiency: with every segment 7.5 or 10 um wide
  instead of 5 um the output rose from 7.682 to 7.755 and 7.789 V, but the
  supply rose as much, and the efficiency went from 45.06 to 44.95 and
  44.90 % (logic-free pump with the 3/8 and 25/60 um driver, decks of the
  afda48a run). Both the plates' charge and the pumped output scale with
  the swing. The header was kept, since its first segment sets the start-up
  current.
- Input switch. v0 sits about 40 mV below vdd at 100 uA, half a per cent
  of the output. Not changed.
- Phase generator. 0.239 pC a period, 0.043 mW, 2.5 % of the supply. Its
  sizes follow the stress repairs of sections 2.4 and 2.5, and it was not
  changed.
- Logic. The pump bench with the logic drew 1.698 mW and the logic-free
  pump 1.685 mW, so the logic's clock takes about 0.013 mW once the clock
  gate has shut at ready (section 3.9).

The model bench prints the breakdown of the model's supply power at each
corner: power_pumped_mw (the load's charge through the input switch and
each stage's plates, five times the load), power_driver_mw (the drive
charge), power_generator_mw, which add up to supply_model_mw, and
power_header_loss_mw, the part of the first two that the header drops.

2.11 Frozen sizes of the drive path
-----------------------------------

The sizes of the drive path are frozen with this section, for the layout
that draws them: clock_driver (input stage nfet_01v8_lvt 3 um and pfet
8 um; output stage nfet_01v8_lvt 25 um and pfet 60 um, four fingers each;
all at L = 0.15 um), phase_generator as in sections 2.3 to 2.8, and
driver_supply (eight 5/0.15 um header segments, 4000 um2 of decoupling).
In the clean-clone CI run of commit 6da2ee6 (extracted core, schematic
drivers and generator) they gave, at tt, ss_cold, ff_hot and ff_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
   * - Efficiency at 100 uA, pump bench (%)
     - 45.36
     - 49.58
     - 39.64
     - 43.93
   * - Drive charge a period, model bench (pC)
     - 4.09
     - 3.18
     - 5.46
     - 4.59
   * - Output at 100 uA (V)
     - 7.70
     - 7.18
     - 8.15
     - 8.31
   * - Plate-drive crossing, phases bench
     - 0.389
     - 0.322
     - 0.456
     - 0.376
   * - Largest 1.8 V pair of the drivers (V)
     - 1.82
     - 1.73
     - 1.92
     - 1.92

3. Control logic
================

3.1 Flip-flops lost in synthesis
--------------------------------

check -assert failed with nets used but not driven, because the mapped cells
had no pin directions. The Liberty file is now read as a library before
elaboration.

3.2 Cells the flow refuses
--------------------------

abc first chose lpflow cells, which are meant for power domains. The
synthesis script excludes the lpflow and probe cells.

3.3 Set flip-flop node above the rail
-------------------------------------

In the first pump bench the discharge register, a dfstp_1, lifted an inner
slave node to 2.31 V as its set released (85 ns at tt), putting 2.29 V across
a 1.8 V device. A 20 ps step with the trapezoidal rule gave the same peak.
Set and set-reset flip-flops are excluded in synthesis, so discharge is a
reset flip-flop with an inverter.

3.4 Logic nets without load
---------------------------

The same bench reported 2.41 V across a pfet of an o31ai_1, between its
output and the node inside its series stack, and after the first fix 2.39 V
inside the pfet stack of an or4b_1. The kit's plain cell netlists carry no
junction areas, so the inner nodes of series stacks had almost no
capacitance and no junction to clamp them. Every signal net of the generated
netlist now carries a wire-load estimate of 2 fF plus 1 fF a pin, and the
kit cells of the logic are simulated from their extracted layout (each is a
[[cell]] with parasitics "c" in signoff/pump.toml, and the stress pairs are
read from the same extracted netlists).

3.5 Gates with deep stacks
--------------------------

With extracted kit cells the pump bench still reported 2.33 V at tt, across
a pfet of an o31ai_1: the node inside its three-pfet stack rose to 2.33 V
(0.5 V past vdd, where the extracted junction clamps it) at an input edge
735 ns into the run. Synthesis now leaves out every gate with three or more
transistors in series, so the logic is built from two-high stacks and
flip-flops (67 cells against 57). In the clean-clone CI run of commit 5a05bc0 the
largest logic pair fell only to 2.22 V at tt, now between inner nodes of the
dfrtp_1 flip-flops, and the row stays open after these three attempts. The
phase generator also reached 2.06 V at ff_hot, where the 1.9 V rail leaves
0.1 V for any overshoot. The pump core stayed at or under 1.98 V.

3.6 Clock running while disabled
--------------------------------

With enable low and the clock running the whole pump drew 49 uA at tt and
60 uA at ff_hot, mostly in the clock pins of the logic's 21 flip-flops. Every
register but the enable synchroniser is now clocked through a kit clock gate
(dlclkp_1) that opens on the synchroniser's output, so the gated registers
get their first edge two edges after their clear is released and none while
the pump is disabled. Held in clear with its input tied high, the first
synchroniser stage fought its clear on every cycle and drew 1.7 uA more, so
it now samples enable. On a logic-only bench (extracted kit cells, tt,
100 MHz clock through 50 Ohm, enable low, 20 cycles) the logic drew 51.6 uA
before and 6.21 uA after the gate. The two free-running flip-flops
(2.38 uA each) and the gate (1.45 uA) set that floor, which stands above the
5 uA row. Gating the synchroniser's clock with enable itself gave 1.45 uA on
the same bench, but its latch then samples an asynchronous input, and it was
not adopted.

3.7 Header ramp decoded from the count
--------------------------------------

The ramp was a shift register of eight flip-flops, one more segment every
eight cycles of run. Each segment input is now decoded from the run counter
(segment k on once the count reaches 8(k + 1)), which gives the same edges in
the Icarus bench and leaves 13 flip-flops and 56 cells (about 620
transistors against 900). The logic's transistors take 93 % of a whole-pump
run (section 4.8). A tt pump run took 12.9 minutes of wall time with five
other runs beside it, against about 22 before, and the clean-clone CI run of
commit 5008a84 took 117 CPU minutes against 163, with the model, phases and
supply benches added.

3.8 Routed logic
----------------

The logic goes through the stock OpenROAD flow for sky130hd (flow/config.mk,
`make control-flow`) at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) corners with 5 % derates and 0.1 ns of setup and hold margin. With
the default 1 um core margin one metal3 pin beside the power-stripe vias
kept the detailed router at two spacing violations for 26 iterations, so the
pins sit 4 um outside the core. The flow's own synthesis leaves out the same
cells as flow/synth.tcl, but sizes and buffers differently (mux2i, o21ai,
clock buffers and hold delay cells), so the routed netlist is not the one
that the pump benches simulate.

3.9 Clock gate shut at ready
----------------------------

The gated registers were clocked for as long as enable stayed high, and the
count ran on to 255. The clock gate now closes once ready has risen, the
discharge release is an inverter on the synchroniser's output instead of a
register, and the saturation logic is gone. The gate opens again if run,
ready or the count is upset (design review record, cases C5 and C6), so the
registers return to the settled state. The count advances on every gated
edge, one more than the cycles of run. Discharge now falls at the second
edge after enable rises and run rises at the third, one edge earlier than
before. Header segment k turns on after 8k + 7 cycles of run, one cycle
earlier after run, and ready still rises after 200 cycles of run. The logic
is 12 flip-flops and 51 cells (about 540 transistors against 620).

On the pump bench at tt (``signoff sim``, extracted core) one run of a first
version of the change (about 570 transistors, the count still held while
run was low) took 754 s of CPU time against 867 s for the previous logic,
run beside it. The supply power fell from 2.31 to 2.24 mW, because the
counter no longer switches once ready has risen, the efficiency rose from
33.6 to 34.6 % and the start-up fell from 976 to 966 ns. No other figure
moved by more than 10 mV. In the clean-clone CI run of commit 0317acf, with
the final logic, the driver supply's largest pair rose by 4 to 19 mV against
the previous landing's run (1.97 V at ff_hot in the sequence bench, against
1.95 V), and every other block pair stayed within 5 mV.

3.10 Header ramp for the fast-cold corner
-----------------------------------------

With the corner ff_cold (ff, 1.9 V, -40 C, high MIM and poly) the header
drops least, and a whole-pump run with the ramp of section 3.9 (extracted
core, ``signoff sim``) put 2.013 V between the stage-1 plates, against
1.81 V in steady pumping. The logic-free pump reproduced it (2.0127 V at
726 ns, 11 ns after the last segment turned on, with the output at 6.03 V
and still charging). The peaks in the intervals of segments 4 to 7 were
1.82, 1.92, 1.99 and 2.01 V, so the swing outran the charging stack. On
the same deck one segment every 12 cycles gave 1.933 V and every 16 cycles
1.887 V, but a uniform 16-cycle ramp put the last segment at 127 cycles of
run and left the output 0.2 % short of its final value until 2.65 us at
ss_cold, after ready. The ramp now turns on segments 0 to 3 at counts 8,
16, 24 and 32 and segments 4 to 7 at 48, 64, 80 and 96. On the logic-free
pump this gave a largest stage-1 pair of 1.929 V at ff_cold, 1.864 V at
ff_hot, 1.787 V at tt and 1.667 V at ss_cold, with the output at 90 % of
its final value 906, 876, 996 and 1262 ns after the discharge release and
within 0.2 % of it from 1.87, 1.88, 2.05 and 2.37 us. The logic has 53
cells against 51. The change of the sequence was reviewed by one reader
(design review record, section 4).

4. Benches
==========

4.1 Time step capped by the print step
--------------------------------------

A print step of 10 ps also caps ngspice's internal step, and a 3 us run of
the logic alone would have taken about 50 minutes. The pump bench uses a
0.5 ns print step and the KLU solver (and, since section 4.9, a 2 ns cap
on the internal step).

4.2 Empty windows measure zero
------------------------------

A run cut short at 300 ns reported vout_v = 0 rather than a failure, because
meas averages a window past the end of the data to zero. The measurement
block now checks that the windows are in order and that the run reached the
last one before it prints any figure.

4.3 Runs lost to the time-out
-----------------------------

With ten pump runs sharing eight cores each run took over 30 minutes, and
signoff stopped them at its 30-minute default. The pump bench now sets
minutes = 75, and its timeline was shortened from 6.5 to 5.1 us: loaded
window 2.5 to 3 us, sink off at 3 us, no-load window 3.7 to 3.9 us, disable
at 3.9 us and idle window 4.9 to 5.1 us. Start-up ends by 1.3 us at every
corner in the earlier runs, so the loaded window still sees a settled output.

4.4 A failed meas brings back its last value
--------------------------------------------

In the first shutdown measurement the same meas name served every node, and
a node that never fell reported the time constant of the node before it. A
test with a node that never falls found it. Every meas in the measurement
blocks now has a name of its own.

4.5 Shorter pump timeline
-------------------------

A tt run of the pump bench (schematic, 5.1 us) showed the output within
19 mV of its final value at 1.8 us and 7.5 mV at 2.0 us, with a time
constant near 220 ns, and the no-load output within 10 mV of its final
value 0.9 us after the sink stepped to zero. The timeline is now 4.3 us:
loaded window 2.0 to 2.4 us, sink off at 2.4 us, no-load window 3.1 to
3.3 us, disable at 3.3 us and idle window 4.2 to 4.3 us. The idle window
starts 0.9 us after the disable, once the slowest discharge (895 ns to 10 %
at ff_hot) has ended. The bench prints the drift of the output across its
loaded window, and the row pump_settled holds it to 35 mV.

4.6 Schematic kit cells and the stress list
-------------------------------------------

A pump run with ``signoff sim --schematic`` simulated the kit cells from
their plain netlists, whose inner nodes have other names than the extracted
cells from which the stress list is written, and every logic pair failed to
read. The pump and sequence benches are run without --schematic.

4.7 Plate load held at a bench node
-----------------------------------

The first phases bench held the plates of its load at a bench node, which
loads the drives with the whole plate capacitance. In the core the plates
ride on their stage nodes, so only the transferred charge and the parasitics
load the drives. The held load gave crossings of 0.42, 0.35 and 0.48 of the
swing and, on the first supply bench, a header drop of 27 % with 300 mV of
ripple at tt. With the drawn core pumping 100 uA as the load, started from
its pumping state by .ic, the phases bench gives 0.23, 0.23 and 0.30, within
0.004 of 2.7 us runs from a discharged stack, and the supply bench (two
copies of the drive path) a drop of 6.2 % with 96 mV of ripple.

4.8 Run time of the whole pump
------------------------------

A 600 ns piece of the tt pump deck of the CI run of commit bf0e40f took 175 s
on one thread, and 12 s with the control logic replaced by sources at its
outputs, so the logic's 67 kit cells (about 900 transistors, two thirds of
them in the 21 flip-flops) take 93 % of every whole-pump run. Two simulator
settings were tried on the whole 4.5 us deck at tt and rejected. Device
bypass (bypass=1) saved about 23 % but moved the phase generator's largest
pair from 2.03 to 2.11 V. The trapezoidal rule took a third fewer time points
but rang on fast edges, lifting the logic's largest pair from 2.21 to 2.46 V
and both drivers' from 1.85 to 1.91 V. The benches keep Gear integration
with bypass off.

4.9 Solver and step cap
-----------------------

The core, phases, supply and model block decks used the default sparse
solver. In single runs of their decks (extracted core, decks as the
clean-clone CI run of commit cd7fbae wrote them), KLU gave the same figures
to the printed digits and each run took 15 to 25 % less time (phases at ff_hot 16.0 against 12.1 s, core
at tt 23.4 against 18.6 s, supply at ff_hot 21.9 against 18.6 s). The
phases deck keeps its 10 ps step, because at 20 and 50 ps its highest
crossing moved from 0.296 to 0.305 and 0.307 and the driver pairs by up to
14 mV.

The pump and sequence decks now cap the internal step at 2 ns instead of
at the 0.5 ns print step, and the truncation error sets the step. At tt the
pump deck (extracted core, first version of the logic of section 3.9) took
6.6 % fewer time points (44,879 against 48,046), with the ripple at 19.78
against 19.45 mV, the output 2.6 mV higher, the disabled current at 6.33
against 6.29 uA and every stress figure within 2 mV.

A clock drawn as a smooth square wave (a B source with tanh edges of the
same 100 ps) took 36 % fewer time points on a 400 ns piece, because the
pulse source's corners are breakpoints that restart the integration at
every edge. Over the whole pump deck at ff_hot with the 2 ns cap, though,
the step passed over clock edges, and the output read 5.66 V with 1.8 V of
ripple against 8.28 V and 16.8 mV. The benches keep the pulse source, whose
breakpoints place a time point on every edge.

4.10 Loaded window and settling
-------------------------------

The loaded window of the pump bench ran from 2.0 to 2.4 us, and at ss_cold
the output was still rising by 24 mV across it in the CI run of commit
e2c5537, so its level, its ripple and the 90 % point of the start-up were
read from an output that had not settled. The logic-free pump was run once
for 4 us at each corner with the ramp of section 3.10 (extracted core,
decks of the model bench with the ramp moved, outside CI), and the output
stood within 0.2 % of its final value from 2.05 us (tt), 2.37 us (ss_cold),
1.88 us (ff_hot) and 1.87 us (ff_cold) after the discharge release, which
comes about 20 ns after enable. The loaded window now runs from 2.5 to
2.9 us, the sink steps to zero at 2.9 us and the disable comes at 3.8 us,
so each whole-pump run is 0.5 us longer. The row pump_settled now holds the
drift across the window to 10 mV, which an output 0.2 % short at ss_cold
(14 mV) approaching with the stack's 200 ns time constant would exceed.

4.11 Ripple per clock period
----------------------------

The pump bench took the ripple as the maximum minus the minimum over the
whole loaded window, so the drift of the output entered it: in the CI run
of commit e2c5537 it printed 19.4, 38.3 and 16.6 mV at tt, ss_cold and
ff_hot, where the per-period peak-to-peak of the waveforms was 12.6, 11.2
and 13.6 mV. The ripple is now the largest peak-to-peak within any one
clock period of the loaded window, and the whole-window figure is printed
beside it as ripple_window_mv. In the clean-clone CI run of commit 05355b4,
with the later window of section 4.10, the ripple per period was 12.5, 10.7,
13.6 and 13.8 mV at tt, ss_cold, ff_hot and ff_cold, and over the whole
window 13.3, 14.7, 13.9 and 14.2 mV.

4.12 The main job ends in an error
----------------------------------

`make bench`, run as a new user would in a clean clone with an empty HOME,
ran for 6 min 55 s without a word, printed its figures and ended in
"make: *** Error 1", because ``signoff sim`` exits with status 1 while a
row it prints stands missed, and the pump bench's rows include the pending
stress_1v8. The main job now simulates the pump bench through
benches/main.toml, which holds the same blocks and cells
(benches/pump_cells.toml, shared with signoff/pump.toml) and no rows, so it
ends with status 0 once the figures are printed and fails only when the
simulation does. It says what it runs and about how long it takes.

4.13 Drive crossing found again
-------------------------------

With the loaded window moved to 2.5 to 2.9 us, the crossing measurement of
the pump bench in the clean-clone CI run of commit 05355b4 read 5 crossings
at tt and 13 at ss_cold instead of 80, and failed at ff_cold. Each search
for the next crossing started 1 ps after the last one, and meas, which
interpolates across the time step that holds td, returned the same crossing
again, which ended the loop as if no crossing were left. Each search now
starts 1 ns past the last crossing, and a crossing found again is a failure.
A ``signoff sim`` run of the pump bench at the four corners with the mended
measurement read 80 crossings at each, with highest and lowest crossings of
0.32 and 0.16 (tt), 0.27 and 0.16 (ss_cold), 0.36 and 0.21 (ff_hot) and 0.26
and 0.14 (ff_cold) of the swing, and every other figure as in the CI run.
The clean-clone CI run of commit 38011d6 read the same.

5. Layout
=========

The core is drawn by layout/pump_core.tcl from the kit's device generators
(377.80 x 183.01 um, 69,478 um2). Each stage is one switch block in its own
deep n-well, with the B column mirrored from the A column and the plates
crossing over in metal4, and the plate arrays hang below the drive buses.
Its first cut failed the DRC decks in four ways.

5.1 Guard-ring corner
---------------------

The generators' guard rings had vias on the left and bottom sides at full
coverage, which met at the corner with mcon spacing and metal1 width errors
(ct.2, mcon.2, m1.1, met1.1). The coverage is now 70 %.

5.2 Tap ring metal1
-------------------

The deep n-well's tap ring had 0.23 um of metal1 over a 0.17 um row of
mcon, which leaves 0.03 um of enclosure (m1.5, met1.5). It is now 0.29 um.

5.3 Via-stack pads
------------------

The metal3 pads of the via stacks were 0.4 x 0.4 um, under the 0.24 um2
minimum area (m3.6, met3.6). The metal3 and metal4 pads are now 0.5 um.

5.4 Magic exits 0 after a script error
--------------------------------------

A failing script still left the old GDS in place, which could pass as new.
The make rule removes the GDS first and fails when none is written.

5.5 Metal4 over the MIM bottom plate
------------------------------------

Magic's sky130 extraction counts the overlap of the metal4 top-plate
connection with the metal3 bottom plate (84 aF/um2, about 62 to 67 fF a
unit) beside the MIM device itself, although the capacitor's top plate
shields it. This is about 2.8 pF of the core's 4,041 fF of wiring, so every
plate capacitor is extracted about 4 % high and the extracted figures are
slightly optimistic. No check fails on it, and a smaller contact coverage
on the generator was not tried.

6. Model
========

6.1 First guess of the stage levels
-----------------------------------

The model bench takes its parameters from block runs at the model's own
stage levels and repeats them until the model's output moves by less than
10 mV. Started from lossless stages of one vdd each, the run of the drivers
into the held core drove every stage backwards (-78 uA at tt) and took four
passes. The first guess now uses the header's DC drop at the pumped current
and ideal transfers, and three passes settle at every corner.

6.2 Rail held down in the drive run
-----------------------------------

With the header segments of the planted fault (2 um), a clock started while
vdrive was still charging left vdrive at 0.93 V with the drives stuck at mid
rail, and the bench stopped with an error instead of printing a failing
figure. Run now rises at 60 ns, after vdrive has settled.

6.3 Kit warnings read as failures
---------------------------------

The ps2dn diodes print "IKR too small" warnings, which the bench's failure
pattern first matched. It now matches "timestep too small" only.

6.4 Ripple of the model
-----------------------

The model's ripple, I_load/(2f(C_load + C)), gave 21.6 mV at tt against
12.6 mV per period on the transistors. The output waveform of the
logic-free pump at tt shows a dip of about 9 mV at each plate transition
and about 3.4 mV of droop between transitions. The reverse charge per edge
of the block run (4.0 fC in stage 4) is the net loss and accounts for
0.2 mV only. The dip comes from charge that the stage-4 output switches
draw back from the output at the crossing and then return, and the droop is
short of I_load T/(2 C_load) (25 mV) because the stage keeps delivering for
most of the half period. The drive run of the model bench now also gives,
for each stage, the returned charge (the most that its two output switches
have drawn from the stage output at any time in a half period, 104 fC in
stage 4 at tt) and, for the last stage, the share of a half period's load
charge that the output capacitor carries alone (0.30 at tt). The model's
ripple is their sum over 20 pF. The model bench takes the transistor
ripple per clock period as well, and prints the signed error.

6.5 First step of the drive run
-------------------------------

With the two-stage drivers, the model sweep's point at 25 MHz (model bench
at tt, `make model-sweep`) stopped at 0.2 ps of its drive run with a time
step too small at the input stage of a driver. The run starts from the
held stage levels with the plates set to their stage inputs; at 25 MHz
those levels are lower, and the first step of 20 ps did not converge. The
same deck with the old four-stage drivers ran, and so did the deck with the
levels of 100 MHz. The drive run now starts with a 5 ps step and keeps
20 ps as its largest, which ran at 25 MHz with as many time points
(25,223 against 25,222 for the deck without initial plate levels).

7. Regulation blocks
====================

7.1 Output divider
------------------

The divider is 66 units of res_high_po (0.35 x 95 um, 95.5 kOhm each) and
three short units that set taps 1 to 3, 6.45 MOhm at tt (5.17 MOhm at
ss_cold, 8.06 MOhm at ff_hot), with MIM capacitors across it so that the
selected tap follows the output. In the first cut every unit's body was on
vss. Each unit couples about 3.4 fF from its poly to its body, and that
charge was drawn through the string for tens of nanoseconds, so the taps
were 7.6 % off 50 ns after an output step. Capacitors large enough to swamp
it would have been about 40 pF. Each unit's body now goes to vout or to vss
in proportion to its place on the string, so the string divides its own
coupling, and small capacitor trims took the rest. On the divider bench
(schematic) the selected tap settles within 1 % in 1.6 ns at tt and 2.5 ns
at ss_cold, the ratios are within 0.012 % of their levels at every corner,
and the string draws 1.05 uA at 6.75 V (1.31 uA at ss_cold), all with a
5 fF load on sense (section 7.3 gives the figures with the comparator as
the load). The bodies on vout need an n-well at up to 9.5 V in the layout.

The string's noise is checked by a .noise run in the same bench: 131 nV/rtHz
at 1 kHz on the 6.0 V tap at tt, the thermal noise of the 1.03 MOhm seen at
that tap. The noise run first gave no figure. KLU refuses a noise analysis,
so the bench switches to the sparse solver before it; the noise plots had
to be saved by name; and meas does not read a noise plot, so the density is
read as the sixth point of the sweep.

The 6.0 V tap is at 0.2 of the output, which puts it at exactly 1.9 V with
the output at its 9.5 V budget (1.8996 V at tt). Its switch is the largest
1.8 V pair of the block, 1.90 to 1.92 V.

7.2 Regulation comparator
-------------------------

The comparator is two StrongARM latches, one evaluating while the clock is
high and one while it is low, each with an 8/1 um nfet input pair and a
1 um tail. An inverter on each latch output sets or resets a latch of weak
cross-coupled inverters through nfet pull-downs, and an inverter drives
above. Three clock inverters turn each tail on one inverter delay before the
latch's precharge devices turn off. On the comparator bench (schematic) the
offset over 30 fixed-seed draws is at most 6.0 mV at every corner (the
ramp resolves the trip to 1 mV), a decision at 1 mV of overdrive is valid
1.86 ns after the clock edge at tt and 2.22 ns at ss_cold, the supply
current with the clock stopped is 8.5 nA at tt, and the largest 1.8 V pair
is 1.99 V at ff_cold. The logic inverters leak about 1 uA in all at ff_hot;
longer gates cut it to 65 nA but slowed the clock chain, so that the tail no
longer led the precharge release and no corner gave a decision.

The first cuts failed in four ways:

- A NAND latch on the latch outputs loaded them unequally with its state,
  which pushed decisions within 2 mV towards the held answer. Each output
  now drives one inverter, whose input is precharged high before every
  decision.
- A NOR3 latch had inner nodes of its pfet stack kicked to 2.04 V at tt.
  The cross-coupled latch with nfet pull-downs replaced it.
- With bare junctions the kit model's charge partition drew channel charge
  from the floating input-pair drains when the tail turned on, and the
  drains rose 0.3 to 0.5 V past vdd (2.19 to 2.33 V at tt). Each drain now
  carries a 51 fF MOS capacitor, and the tail turns on before the precharge
  switches off.
- The high latch output was coupled up to 1.89 V during precharge by the
  latch nfet that it gates as the other side rose. An equaliser pfet and
  8.5 fF on each output hold it.

In the measure, `let x = a < b` is read by ngspice as an output redirect, so
the comparisons use lt and gt.

7.3 The divider with the comparator as its load
-----------------------------------------------

The divider was first trimmed for a 5 fF load on sense. The comparator's
inputs are two 8/1 um gates on each side, about 90 fF, and they kick charge
back into sense at every clock edge. With the comparator in the divider
bench (clocked at 100 MHz, vref from a source) sense was kicked by 145 mV
at each edge at tt and sat 2.8 mV off its tap, and the tap was 9.6 % off 5
ns after an output step (14 % at ss_cold). The switch pfets were widened
from 0.84 to 4 um, so that sense recovers within a clock phase, and a 4.85
um MIM (about 50 fF) from the string's 0.6 node to sense supplies the
comparator's charge on an output step. A second balancing capacitor from
vout to that node raised tap 0 by about 4 % after each level change and was
removed.

The bench reads sense 20 ps before each clock edge, where the comparator
samples it. In the pump the level is taken only while the pump is disabled,
and the comparator runs on every edge, so the bench sets each select with
the clock running and times its output steps only after the string has
settled (6 us after the clock starts and 5 us after a select change, on the
6.0 and 6.75 V taps). Taps 1 and 2 are checked for their ratio only. In
the clean-clone CI run of commit aac9446 (divider bench, schematic) the
ratios are within 0.2 % at every corner and the highest tap is 1.898 V. The
kick is still about 70 mV at each edge, and the tap settles within 1 % in
5 ns at tt but only after 165, 310 and 285 ns at ss_cold, ff_hot and
ff_cold, from a tail of 1 to 2 % of the step at tap 3 that moves with the
corner. With the divider as its source, the comparator's input-pair drain
reaches 2.003 V at ff_hot and 2.019 V at ff_cold. Both rows stand pending.
The attempts are recorded in doc/attempts/divider_settle_kick.rst: smaller
4/1 um pairs with wider drain precharge devices and new trims met the
stress row and settled in 10 ns at ss_cold, but raised the worst offset to
10.01 mV at ff_hot and were not kept. Both rows need a smaller kick on
sense: an input stage that isolates sense from the latches, or a much lower
ladder impedance. This is open work of the regulated mode.
