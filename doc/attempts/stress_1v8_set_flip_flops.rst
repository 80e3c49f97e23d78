===========================================
stress_1v8 attempt: set flip-flops left out
===========================================

1. Change
=========

The discharge register of the first synthesised logic was a dfstp_1. As its
set released, an inner slave node rose to 2.31 V, 85 ns into the pump bench
at tt. Synthesis now leaves out every set and set-reset flip-flop of
sky130_fd_sc_hd (dfstp, dfsbp, dfbbp and dfbbn), and discharge is a reset
flip-flop followed by an inverter. The change is part of the logic since
commit 926db22 (design notes, section 3.3).

2. Run
======

The figures come from the first whole-pump bench, run at tt through
``signoff sim`` on schematic blocks, with the logic's kit cells taken from
the kit's plain cell netlists and no wire load. The run is not named by a
commit. A repeat with a 20 ps step and the trapezoidal rule gave the same
peak, so the figure is not an artefact of the integration.

3. Result
=========

The figures of the stress_1v8 row before and after the change are listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Largest pair in the dfstp_1 (V)
     - 2.29
     - no set flip-flop remains
   * - Largest 1.8 V pair of the bench (V)
     - not recorded
     - not recorded for this change alone
   * - Slave node of the dfstp_1 at set release (V)
     - 2.31
     - no set flip-flop remains

The same bench also reported 2.41 V across a pfet of an o31ai_1, which is
the subject of the next attempt (extracted kit cells).

4. Outcome
==========

The set flip-flop's pair left the logic with the cell. The row stayed unmet,
because gates with series stacks stood higher still.
