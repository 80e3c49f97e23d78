========================================
stress_1v8 attempt: two-high stacks only
========================================

1. Change
=========

With extracted kit cells the node inside the three-pfet stack of an
o31ai_1 still rose to 2.33 V, at an input edge 735 ns into the pump bench.
Synthesis now leaves out every gate with three or more transistors in
series, so the logic is built from two-high stacks and flip-flops. The
logic grew from 57 to 67 cells. The change is part of the logic since
commit 926db22 (design notes, section 3.5).

2. Runs
=======

The figure before the change comes from a pump bench at tt made while
designing, with extracted kit cells and a schematic core, not named by a
commit. The figures after it come from the pump bench of the clean-clone CI
run of commit 5a05bc0, with extracted kit cells and a schematic core.

3. Result
=========

The largest 1.8 V pair of the pump bench at each corner is listed below, in
volts. Figures before the change at ss_cold and ff_hot were not recorded.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
     - Where
   * - Before, design run
     - 2.33
     - not recorded
     - not recorded
     - pfet of an o31ai_1
   * - After, CI run of commit 5a05bc0
     - 2.22
     - 2.21
     - 2.16
     - between inner nodes of the dfrtp_1 flip-flops

In the same CI run the phase generator reached 2.06 V at ff_hot and the
pump core stayed at or under 1.98 V. The logic's series stacks no longer
set the figure.

4. Outcome
==========

The largest pair moved from the gates into the kit's dfrtp_1 flip-flops and
fell only by 0.11 V at tt. Later changes to the logic kept it there: the
clean-clone CI run of commit 0317acf, with 12 flip-flops, an extracted core
and extracted kit cells, gave 2.20 V at tt, 2.19 V at ss_cold and 2.17 V at
ff_hot. The row stays unmet after this attempt.
