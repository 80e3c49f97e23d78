=====================================================
stress_1v8 attempt: wire load and extracted kit cells
=====================================================

1. Change
=========

The kit's plain cell netlists carry no junction areas, so the nodes inside
series stacks had almost no capacitance and no junction to clamp them, and
they swung past the rails at input edges. Two changes were made, both part
of the logic since commit 926db22 (design notes, section 3.4):

- Every signal net of the generated netlist carries a wire-load estimate of
  2 fF plus 1 fF a pin.
- The kit cells of the logic are simulated from their extracted layout,
  capacitance only, as [[cell]] entries with parasitics "c" in the pump's
  configuration, and the stress pairs are read from the same extracted
  netlists.

2. Run
======

Each figure is the pair that the whole-pump bench reported, through
``signoff sim`` on schematic blocks, in runs made while designing and not
named by a commit. The design notes give tt for the first bench and for the
run with extracted cells. No other corner was recorded.

3. Result
=========

The reported 1.8 V pair at each step is listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Kit cell netlists
     - Pair (V)
     - Where
   * - Before
     - plain
     - 2.41
     - pfet of an o31ai_1, output to the node inside its series stack
   * - After "the first fix" (wording of the design notes)
     - plain
     - 2.39
     - inside the pfet stack of an or4b_1
   * - After
     - extracted, capacitance only
     - 2.33
     - pfet of an o31ai_1, node inside its three-pfet stack

4. Outcome
==========

With the junctions extracted, the stack node was clamped about 0.5 V past
vdd, 0.08 V lower than before, and the row stayed unmet. The extracted kit
cells have been simulated in every pump bench since.
