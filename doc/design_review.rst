==================================
fatstage-pump design review record
==================================

The plan was reviewed before design by readers who had only the requirements
and the plan, and who reported faults they could show with a concrete case.
A second reading of the plan later added the case R9. Each finding is kept
below with its severity, the fix and the test or run that covers it. Where a
covering test is not built yet, the row says so and the item stands in
signoff/pending.

1. Findings
===========

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - In steady pumping the gate-drain pair of every switch holds the plate
       swing plus the droop of the delivering plate. With plates driven from
       vdd it reached 2.06 V at ff_hot and 2.10 V at 1.9 V with low MIM
       capacitance.
     - serious
     - Plate drivers on their own rail (vdrive) held below vdd by a
       segmented header, and 3 pF plates.
     - stress_1v8 at every corner and plate_pair_v, both from the pump bench.
       The crossing run at ff, 1.9 V, 125 C with low MIM capacitance gave a
       core plate pair of 1.83 V (doc/crossings.rst, extracted core).
   * - R2
     - During start-up and after a re-enable every stage carries the
       charging current at full swing, and the pair rises to 2.24 to 2.8 V
       for up to a microsecond.
     - serious
     - Soft start. The control logic turns on one header segment every 8
       cycles.
     - stress_1v8 through enable at every corner in the pump bench, and the
       sequence bench, which re-enables with the output at 33 to 51 % of its
       value at the disable (ss_cold to ff_hot) and holds each block's pairs
       by rows of its own.
   * - R3
     - Reverse charge from the stage-1 recharge pair lifts v0 above vdd on
       every edge, over the gate-drain limit of a 1.8 V input switch.
     - serious
     - A pfet_g5v0d10v5 input switch, 5 pF of MIM on v0 and a pull-down on
       v0.
     - stress_1v8 and stress_10v5. The pair list is read from the simulated
       netlist, so it holds v0, the input switch and its pull-down.
   * - R4
     - The plates cross near mid-swing and the recharge pair returns charge
       that the stage-gain equation does not count.
     - moderate
     - Dead time of one NAND delay, the crossing measured, and a
       reverse-charge term in the model.
     - The phases bench (benches/phases.sp), with the drawn core pumping as
       its load, and its rows phases_crossing, phases_crossing_floor and
       phases_overlap at every corner and over 20 draws at tt (crossings of
       0.23, 0.23 and 0.30 of the swing at tt, ss_cold and ff_hot). The
       model bench takes the reverse charge from its own block run
       (reverse_pc) and holds the model to the transistors by model_vout.
   * - R5
     - The PMOS switch was sized for the wrong gate drive. Its Vsg falls to
       the stage gain, so 10 um gave Ron*C of 1.3 to 1.9 ns.
     - moderate
     - PMOS W = 24 um.
     - vout_1v7 and output at ss_cold in the pump bench. The model bench
       prints tau_ns (0.56 ns at tt, 0.73 ns at ss_cold).
   * - R6
     - Adding the switch resistance in series, as Eq. 4 of the Richard and
       Savaria paper reads, predicts an output 0.16 V low once transfers
       settle.
     - moderate
     - The model uses the settled form and reports Eq. 4 for comparison.
     - model_vout at every corner. The model bench prints the output of
       Eq. 4 read literally beside it (7.9 to 13.1 % off).
   * - R7
     - Every run sank 100 uA, so no bench saw the unloaded stack at its
       highest.
     - moderate
     - The pump bench steps the sink to zero and disables from the no-load
       output.
     - vout_noload_v and stress_10v5 from the pump bench at every corner.
   * - R8
     - A stopped clock blocked disable and left ready high over a drooping
       output.
     - moderate
     - Enable low clears run, ready and the ramp and sets discharge without
       the clock, and the phase generator holds its last phases when run
       falls.
     - The Icarus bench of the control logic stops the clock and then drops
       enable. The sequence bench does the same on the whole pump at every
       corner. It found the plates swapped at that disable after the output
       had drooped, with 2.08 V (tt) and 2.14 V (ff_hot) across stage 4
       (design notes, section 2.6). The held-phase generator of section 3
       fixes it.
   * - R9
     - With both phases stopped low at disable, each cross-coupled stage
       latches with one plate on its output and one on its input, and the
       stage-4 plates were estimated 2.2 to 2.5 V apart from a 9.1 V no-load
       output at 1.9 V.
     - serious
     - The phase generator first parked phase1 high and phase2 low while run
       was low. It now holds its last phases, one high and one low, so the
       plates keep their levels as the nodes fall together.
     - plate_pair_off_v from the pump bench at every corner, and
       stress_1v8 through disable. See section 2.

2. Runs made for R9
===================

Two block runs of the core with the shutdown block at ff_hot (1.9 V, 125 C,
high MIM capacitance), with ideal plate drives of 1.75 V ramped up over
0.64 us, disabled the stack from 7.6 V in two ways. With both drives stopped
low the largest stage-4 pair after disable was 1.55 V (1.70 V in stage 3).
With drive1 parked high it was 1.46 V in stage 4, but stage 3 reached 2.49 V
on the parking edge. Both runs were already in the period-two state of the
design notes (section 1.3) before the disable, with 2.37 V in steady
pumping, so they neither show nor clear the case.

The whole pump does not enter that state. In the pump bench the stack is
disabled from its no-load output (8.89 V at ff_hot) with phase1 parked high,
and the largest plate pair after disable (plate_pair_off_v) was 1.79 V at
ff_hot, 1.72 V at tt and 1.64 V at ss_cold, against 1.80, 1.72 and 1.62 V in
steady pumping. The pump bench was not run with both phases stopped low, so
the original claim of more than 2.0 V is not confirmed.

3. Changes after the plan
=========================

The core's topology and its decoupling are as the plan has them. The tub
junctions moved from the stage subcircuits into pump_tubs, beside the drawn
core, because LVS refuses ideal elements; the circuit that is simulated is
unchanged by that move. The phase generator's set_b stack was reordered,
which keeps its logic. The header ramp of the control logic is now decoded
from the run counter (design notes, section 3.7), with the same edges in the
Icarus bench.

The sequence changed once. The phase generator now holds its last phases
when run falls, instead of parking phase1 high and phase2 low (design notes,
section 2.7). The change was reviewed in the same way as the plan, by one
reader who had only the specification and the change (its description, the
designer's runs and the new subcircuit). The reader ran short transients of
the phase generator alone and worked the other cases on paper. The findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - The clock stops low for 90 ns with enable high and 100 uA of load,
       then restarts with no disable. The first rising edge swaps the
       plates after the 0.39 V droop, as the old park did (2.08 V at tt,
       2.14 V at ff_hot across stage 4 in the old sequence runs). At about
       4.3 mV/ns of droop, a stop longer than about 60 ns at ff_hot
       overstresses stage 4.
     - serious
     - Not fixed. A stopped clock with enable held high is not a mode of
       the specification, and the old generator did the same. The datasheet
       states the limit on the stop. The regulation loop that the
       specification names as later work must stop the pump through run
       (the held phases) or hold its output droop under about 0.2 V.
     - None. A sequence run with the clock restarted after a stop was not
       made.
   * - C2
     - A re-enable during the discharge swaps the plates while every stage
       pair has shrunk with its nodes, so the switches could see the
       shortfall as in C1. The same holds for the old park.
     - serious if confirmed
     - Not changed. A re-enable sweep (benches/reenable.sp, `make
       reenable`: extracted core, tubs and shutdown, drives at 0.94 vdd
       from sources with no soft start, no load, disable from the pumped
       no-load stack) gave largest plate pairs of 1.86, 1.89, 1.94 and
       1.99 V at ff_hot for re-enables 40, 70, 150 and 300 ns after the
       disable, and 1.75 to 1.79 V at tt. The same deck on the schematic
       core gave 1.90, 1.93, 1.98 and 2.02 V at ff_hot and 1.78 to 1.84 V at
       tt. The header is off while disabled but vdrive keeps its charge, so
       a real re-enable also starts at nearly the full swing. The case is
       therefore at the edge of the limit at ff_hot for re-enables near
       300 ns. A fix (discharging vdrive while the pump is disabled, so that
       every re-enable goes through the soft start) changes the sequence
       again and is not built.
     - sequence_stress_core at every corner in CI, with its re-enable
       200 ns after the disable and the real drivers. The sweep is a record
       outside CI.
   * - C3
     - With a 25 ps clock edge at the generator input, clock_b overshoots
       and the clock inverter reaches 2.044 V at ff_hot and 2.058 V at ff,
       1.9 V, -40 C (1.989 V with a 68 ps edge).
     - moderate
     - Not changed in the circuit. The datasheet sets the clock's edge
       time at the pin to at least 100 ps (10 to 90 %), as every bench
       drives it through 50 Ohm.
     - The pump, sequence and phases benches, whose clock has 100 ps edges
       through 50 Ohm, hold the generator's pairs at every corner.
   * - C4
     - run_late falling within 15 to 25 ps of a clock edge leaves a runt at
       the phases, or a slow flip with the drives crossing at up to 0.50 of
       the swing at ff_hot. An enable that falls within about 100 ps of a
       run rise reaches the same window.
     - minor
     - None. An asynchronous stop always has such a window, and the final
       state is valid. It is listed as a known limitation.
     - The designer's fine sweeps (238 runs) on the phases bench.

The reader found no fault in a disable during a stopped clock, in the hold
with the clock running and run low, in a run rise from either held state,
in power-up and reset, or in the stress of the stack-node capacitors.

The control logic changed once more (design notes, section 3.9). The clock
gate of the registers now closes once ready has risen, the discharge is
released by an inverter on the synchroniser's output, and run rises on the
next edge, so the sequence keeps its order one edge earlier. The change was
reviewed in the same way, by one reader who had only the specification and
the change (its description, the designer's runs and the new RTL). The
reader ran Icarus benches of the RTL (4,000 random trials with enable and
reset_n moved 1 ps from clock edges, disables with the gate closed, clock
stops high and low, low pulses under 2 ns) with no failure, and worked the
other cases on paper. The finding is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C5
     - With the gate closed by ready alone, an upset of run or of the count
       while ready is high (a bit flip, or a short low glitch on enable or
       reset_n that clears only some registers) leaves the pump stopped or
       its header off with ready high until the next disable. The previous
       logic reloaded run and counted up again.
     - minor
     - The gate stays open unless ready and run are high and the count
       has reached 200 (the second reading below), so run returns on the
       next edge and an upset count climbs again with ready low.
     - The Icarus bench forces run and the count low after ready and checks
       that the outputs settle again and the gate closes.

The reader found no fault in the order of discharge release and run rise,
in the closing of the gate as ready rises, in a disable or a clock stop with
the gate closed, or in the settling time left to the synchroniser.

A second, smaller change followed: the gate condition of case C5, and a
count that advances on every gated edge, so that each header segment turns
on one cycle earlier after run (segment k after 8k + 7 cycles) with ready
still after 200 cycles of run. It was reviewed in the same way by a second
reader, with an Icarus bench of normal sequences, disables and re-enables
after each of the first 210 edges, clock stops, resets and forced upsets.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C6
     - With the gate closed on ready, run and the count's top bit, ready
       upset high while the count is between 128 and 199 closes the gate,
       so ready reports a settled output up to 72 cycles early and holds
       until the next disable. The header is already fully on.
     - minor
     - The gate now closes on the same count of 200 that sets ready, so a
       false ready clears on the next edge.
     - The Icarus bench forces ready high 150 cycles into a ramp and
       checks every output at every edge to the end of the ramp.
   * - C7
     - The count no longer saturates. Every upset of run or ready while
       settled adds one to it, and the 55th such upset in one enable period
       wraps it to 0, so the header turns off under load and the soft start
       runs again with ready low.
     - minor
     - None. It takes many upsets within one enable period, and every
       disable clears the count. The datasheet states it.
     - None.

An upset of the count's top bit while settled drops ready for about 125
cycles, and the last two header segments are off until the count climbs
back past 80 and 96; the datasheet states it. The reader found no fault in
the normal sequence, in the header turning on one cycle earlier after run,
in a disable and re-enable after any edge, or in clock stops and resets.

4. Review of the header ramp for ff_cold
========================================

The lock gained the corner ff_cold, where the stage-1 plates reached
2.013 V as the last header segments turned on (design notes, section
3.10). A first change turned on one segment every 16 cycles instead of 8.
It was reviewed by one reader who had only the specification and the
change (its description, the designer's logic-free runs, the RTL and its
testbench). The reader ran the Icarus testbench with a behavioural and
with the kit's functional clock gate, and a unit-delay run of a netlist of
its own synthesis, and worked the budgets by hand. The findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - D1
     - With the last segment at 127 cycles of run, the output is not
       within 0.2 % of its final value when ready rises after 200 cycles
       at any corner (2.11 to 2.65 us against 2.01 us after the discharge
       release), and the pump no longer settles within the 200 cycles
       that the specification describes.
     - moderate
     - The ramp is front-loaded: segments 0 to 3 at counts 8, 16, 24 and
       32, segments 4 to 7 at 48, 64, 80 and 96. The output is within
       0.2 % from 1.87 to 2.37 us after the discharge release (logic-free
       pump), so it is settled when ready rises at every corner but
       ss_cold, where it is about 0.4 % short. ready stays a timer, as the
       datasheet states.
     - The logic-free runs of design notes, section 3.10, and the
       pump bench's pump_settled row at every corner (its loaded window
       starts at 2.5 us).
   * - D2
     - The first segment comes 16 cycles after run instead of 8, which
       lengthens the time in which v0 stands at the rail over a discharged
       v1 without reducing any stress.
     - minor
     - The front-loaded decode keeps the first segment at count 8.
     - The control testbench checks every segment's edge, and the pump
       bench prints forward_step_v.

The reader found no fault in the decode itself, in the testbench's model
of it, in a disable, re-enable, clock stop or reset during the ramp, or in
the stress and start-up budgets, and noted that the decode's carries can
dip a segment input for a gate delay at other counts than before. The
front-loaded decode was checked by the same Icarus testbench, and the
whole-pump runs of CI hold the stress rows at ff_cold with it.

5. Review of the built pump
===========================

One reader read the circuits, benches, reports and waveforms of the CI
run of commit e2c5537 as a designer reviewing a finished block. The cases
and what was done for each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - B1
     - At enable the input switch lifts v0 to the rail while v1 is
       discharged, so v0 - v1 reaches 1.59 V at tt and the stage-1 p-well
       to deep n-well junction, carried as a fixed capacitor, would
       conduct.
     - serious
     - Not fixed. The junction as the kit's diode stalled ngspice once
       forward-biased (design notes, section 1.7). Three start-up changes
       were tried and recorded in doc/attempts (forward_step_*.rst): v0
       on vdrive (0.74 V at tt), the input switch on vdrive or turned on
       slowly, and v0 bootstrapped from v1. None held 0.3 V (design
       notes, section 1.8).
     - The rows pump_forward_step and sequence_forward_step (at most
       0.3 V at every corner), pending with their best figures.
   * - B2
     - Supply lost while enabled. The pull-downs are driven from the
       vdd-powered logic, so no bench showed what the stack holds.
     - serious
     - No design change. The run held no 1.8 V pair above 1.37 V once the
       rail was gone, because the pump keeps clocking as the rail falls.
       The load draws the output below v3, so the stage-4 tub is
       forward-biased by up to 1.78 V. The datasheet asks for enable or
       reset_n low 1.5 us before vdd leaves 1.7 V.
     - `make supply-loss` (benches/supply_loss.sp) at tt and ff_cold,
       recorded in design notes, section 1.9.
   * - B3
     - The datasheet rated 200 uA with no run behind it.
     - moderate
     - The rated load is now 100 uA, which every CI bench runs.
     - The pump bench at every corner.
   * - B4
     - The fast corner was hot only. At ff, 1.9 V, -40 C the header drops
       least, and the stage-1 plates reached 2.013 V in the pump and the
       sequence benches.
     - serious
     - The corner ff_cold is in the lock, and the header ramp is
       front-loaded and slower at its end (section 4 above).
     - Every stress row at ff_cold in CI.
   * - B5
     - Slower clock edges are allowed but never run. The dead time grows
       with the clock's edge and lowers the plate crossing.
     - moderate
     - The datasheet allows clock edges of 100 ps to 1 ns (10 to 90 %).
       At ff_cold the lowest crossing falls to 0.156 at 1 ns and 0.095
       at 2 ns (design notes, section 2.8).
     - The phases bench at 1 ns at every corner and in 20 draws, rows
       ending in _slow_edge.

6. Review of the drivers sized for efficiency
=============================================

The plate drivers were changed from a four-stage chain with a 120/320 um
output to two stages with low-threshold nfets (design notes, section 2.9).
The change was reviewed by one reader who had only the specification and
the change: the plan's efficiency budget, the driver netlists before and
after, the changed bench drives, the new rows and the design notes of
sections 2.9 to 2.11, written before the clean-clone CI run of commit
6da2ee6. The reader ran nothing. The findings and what was done with each
are listed in the following table. The figures are those of that CI run
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - E1
     - The crossing was shown in draws at tt only. The low-threshold nfet
       against the regular pfet could move it past 0.5 at ff_hot.
     - must fix
     - No design change. Over 20 draws at every corner the crossing lay
       between 0.297 (ss_cold) and 0.460 (ff_hot), and between 0.297 and
       0.456 with 1 ns clock edges.
     - The phases rows at every corner in CI, and single runs of signoff
       sim with 20 draws at ss_cold, ff_hot and ff_cold (design notes,
       section 2.9). A run of 200 draws was not made.
   * - E2
     - On the first header steps vdrive is low and the regular pfets are
       weak, so the crossing could fall towards the period-two state.
     - must fix
     - No design change. During the ramp the crossing stands higher, not
       lower: in the logic-free pump of the model bench the lowest
       crossing of each 100 ns fell from 0.66 at 200 ns to 0.47 at
       600 ns at ss_cold (0.69 to 0.45 at tt), and settled at 0.33 (0.39). The old drivers crossed higher
       still during the ramp. The start-up took 1322 ns at ss_cold.
     - The crossings of model_pump.raw of the model bench at tt and
       ss_cold in the CI run, read per 100 ns, and the startup row.
   * - E3
     - Stress was shown at tt only.
     - must fix
     - No design change. The largest driver pair was 1.92 V at ff_cold
       and ff_hot, through enable, disable, a re-enable and a stopped
       clock.
     - The pump and sequence benches at every corner, rows
       pump_stress_drive1 and pump_stress_drive2 and the phases rows.
   * - E4
     - The core, shutdown and reenable benches drive the plates through
       50 Ohm with tt edges at every corner, while the drivers are 33 to
       75 Ohm, unequal up and down.
     - should check
     - No change. These are block benches of the core and the
       shutdown. The whole-pump benches, with the real drivers at every
       corner, hold the same limits.
     - The pump and sequence benches at every corner. A run at crossings
       of 0.30 and 0.50 was not made.
   * - E5
     - Low-threshold nfets leak while disabled, at 125 C most.
     - should check
     - No change. The disabled supply current was 6.33, 5.89, 11.66 and
       6.82 uA (tt, ss_cold, ff_hot, ff_cold), against 6.33, 5.89, 13.17
       and 6.82 uA with the old drivers (CI run of commit 38011d6).
     - The pump bench's shutdown_ua at every corner. A DC run of the
       driver's leakage in each held state was not made.
   * - E6
     - The drive-charge row counts the core's charge too, so the plan's
       4.0 pC cannot be met by the drivers.
     - must fix
     - The row keeps the plan's budget and the model bench's figure. It
       stands in signoff/pending at 4.09 pC with its three attempts and
       the ideal-switch runs. The drivers' own share was not split out in
       the model bench.
     - The drive_charge row at tt.
   * - E7
     - The floor of the core's charge quoted 3.47 pC without the run that
       gave it, and swept only equal resistances.
     - should check
     - The notes now list the unequal cases (3.47 pC with 40 Ohm up and
       80 Ohm down, crossing 0.49) and say that these runs were made with
       plain ngspice, outside signoff. Their decks are not committed.
     - Design notes, section 2.9.
   * - E8
     - The accounting of the 7.08 pC looked like the drivers' charge
       alone.
     - should check
     - The notes now say that the output stages' 8.09 pC less the
       3.87 pC of pumped charge holds the drains, the crowbar current and
       the core's parasitics and crossings. The model bench prints a
       breakdown whose parts add up to its supply power.
     - The model bench's power_*_mw figures at every corner.
   * - E9
     - The efficiency row has 0.36 points of margin, on schematic
       drivers and generator.
     - must fix before the row lands
     - Kept at 45 %, the plan's budget. The drawn drivers are for a later
       change, whose extraction will show the wiring's share; pump_top
       already carries 40 fF estimates on each drive.
     - The efficiency_budget row at tt.
   * - E10
     - Not widening the dead time was argued from the skew record, not
       from a sweep of the dead time.
     - should check
     - The notes now say that a weaker output pfet in the generator
       widens the dead time and is the generator case of that record,
       and that the latch's own delay was not swept.
     - The crossing-skew record.
   * - E11
     - The sizes were frozen on single-corner runs.
     - must fix
     - The design notes give the figures of the whole CI run of commit
       6da2ee6 at every corner.
     - The clean-clone CI run of commit 6da2ee6.
   * - E12
     - Low-threshold nfets add implant rules to the drawn driver.
     - note
     - The core already draws nfet_01v8_lvt pairs, whose implant passes
       DRC.
     - DRC and LVS of the drawn driver, in the later layout change.
