======================================================
drive charge attempt: smaller four-stage driver chains
======================================================

1. Change
=========

The four-stage chain of clock_driver (1.9/5, 7.5/20, 30/80 and 120/320 um,
nfet/pfet) was kept as a chain of four inverters, and its output stage and
taper were made smaller, so that the gates and drains of the drivers take
less charge each period.

2. Runs
=======

Each chain replaced clock_driver in two decks of the model bench, taken
from the clean-clone CI run of commit afda48a at tt and run with plain
ngspice: the drive run (phase generator, both drivers and the header on the
extracted core, whose stage nodes are held at the model's levels by
sources), which gives the drive charge as the header's charge a period less
the charge that the held stages pass, and the logic-free whole pump
(extracted core, 100 uA into 20 pF, 3.09 us), which gives the output, the
supply power and the crossing of the drives over its last 40 periods. The
pre-stage charge is the charge that the first three stages of both drivers
draw from vdrive, read by an ammeter in the chain's rail.

3. Result
=========

.. list-table::
   :header-rows: 1

   * - Chain (um)
     - Drive charge (pC)
     - Pre-stages (pC)
     - Crossing
     - Output (V)
     - Efficiency (%)
   * - 1.9/5, 7.5/20, 30/80, 120/320 (before)
     - 7.08
     - 2.85
     - 0.208
     - 7.764
     - 35.19
   * - 1.9/5, 7.5/20, 30/80, 60/160
     - 5.71
     - 1.90
     - 0.278
     - 7.770
     - 39.56
   * - 1.9/5, 5/13, 16/42, 60/160
     - 5.29
     - 1.51
     - 0.297
     - 7.780
     - 41.07
   * - 1.9/5, 5/13, 16/42, 45/100
     - 4.91
     - 1.19
     - 0.298
     - 7.754
     - 42.58
   * - 1.9/5, 4/10.5, 12/32, 45/120
     - 4.84
     - 1.15
     - 0.340
     - 7.773
     - 42.84
   * - 1.9/5, 4/10.5, 12/32, 40/80
     - 4.69
     - 0.96
     - 0.299
     - 7.737
     - 43.46
   * - 1.9/5, 4/10.5, 12/32, 30/80
     - 4.55
     - 0.91
     - 0.387
     - 7.743
     - 44.02
   * - 1.9/5, 4/10.5, 12/32, 30/60
     - 4.56
     - 0.83
     - 0.334
     - 7.705
     - 43.98
   * - 1.9/5, 4/10.5, 10/26, 30/60
     - 4.49
     - 0.77
     - 0.339
     - 7.709
     - 44.27
   * - 1.9/5, 3/8, 8/21, 25/60
     - 4.39
     - 0.67
     - 0.387
     - 7.703
     - 44.67

4. Outcome
==========

A quarter of the output stage cut the drive charge from 7.08 to 4.39 pC and
lost only 61 mV of output, but no four-stage chain came below 4.39 pC: the
three stages ahead of the output took 0.67 pC or more, and the rest of the
drive charge hardly moved with the output stage. A two-stage chain with the
same output stage (3/8 and 25/60 um) took 0.40 pC in its input stage and
4.29 pC in all, at 45.06 %, and the chains of four were not kept.
