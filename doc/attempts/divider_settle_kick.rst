===================================================
divider settling attempts: the comparator's kick
===================================================

1. Change
=========

With the clocked comparator as its load, the divider's selected tap did not
come within 1 % of an output step in 5 ns (design notes, section 7.3).
Three changes were tried on the divider, the comparator and the bench.

2. Runs
=======

The divider bench (benches/divider.sp, schematic), run by signoff sim at
the named corners, with single runs of the comparator bench where the
comparator changed. The settle figure is read 20 ps before each clock edge
and moves in steps of 5 ns, so 4.98 ns is the first edge after the step.

3. Result
=========

.. list-table::
   :header-rows: 1

   * - Change
     - Settle, tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
     - ff_cold (ns)
     - Comparator pair, ff_cold (V)
   * - 5 fF trims with the comparator as the load, before any change
     - not read (tap 9.6 % off at 5 ns)
     - not read (14 % off)
     -
     -
     -
   * - 1: tap pfets 0.84 to 4 um, 4.85 um MIM from the 0.6 node to sense
     - 305
     - 920
     - 450
     - 435
     - 2.019
   * - 2: bench re-sequenced so every timed step starts 5 us after the last
       select change and 6 us after the clock starts
     - 4.98
     - 165
     - 310
     - 285
     - 2.019
   * - 3: with 2, comparator pairs 4/1 um, 1 um drain precharge, trims
       re-made (XCS0 4.1 um, XCAT 2.2 um, XCD3 7.62 um)
     - 4.98
     - 9.98
     - 180
     - 115
     - 1.996
   * - 3a: as 3 with the 8/1 um pairs kept and the trims of 1
     - 45
     - 275
     - 325
     - 280
     - 2.006

Change 3 raised the comparator's worst offset over 30 draws from 6.0 to
10.01 mV at ff_hot, against 10 mV, and its decision at ss_cold from 2.26 to
2.43 ns. Other values of XCD3 (7.2, 7.54, 7.86 um) and tap pfets of 8 um
moved the miss between ss_cold and ff_cold without meeting both, and a
longer hold before the steps (8 and 7 us) gave no gain.

4. Outcome
==========

Change 2 is kept: in the pump the level is taken only while the pump is
disabled and the comparator runs on every edge, so a step that follows a
select change or the clock's start within microseconds is not one the loop
sees. Changes 1 is kept as well. Change 3 was not kept, because it broke the
offset row. The remaining miss is a slow tail of 1 to 2 % of the step at
tap 3, with a time constant near 300 ns, which the kick and input charge of
the comparator set and which moves with the corner, so no fixed trim
cancels it. An input stage that isolates sense from the latches, or a much
lower ladder impedance, is the likely fix.
