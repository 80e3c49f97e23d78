==================================================
drive charge attempt: break-before-make gate drive
==================================================

1. Change
=========

The driver's input stage was split in two inverters, one on the gate of
the output pfet and one on the gate of the output nfet, each with a weak
device on the side that turns its output device on. The output pfet then
turns off before the nfet turns on and the other way round, so no current
crosses the output stage, and the output gates could be driven more slowly
for less charge.

2. Runs
=======

The drive run and the logic-free whole pump of the model bench, as in the
record of the four-stage chains (decks of the clean-clone CI run of commit
afda48a at tt, plain ngspice). The sizes are those of the inverter on the
pfet gate (nfet/pfet), the inverter on the nfet gate (nfet/pfet) and the
output stage (nfet/pfet), in um.

3. Result
=========

.. list-table::
   :header-rows: 1

   * - Sizes (um)
     - Drive charge (pC)
     - Crossing
     - Output (V)
     - Efficiency (%)
   * - 0.5/4, 3/0.5, 25/60
     - 6.49
     - 0.548
     - 7.435
     - 39.66
   * - 0.42/3, 2/0.42, 20/50
     - 6.87
     - 0.531
     - 7.368
     - 39.20
   * - 1/4, 3/1, 25/60
     - 5.11
     - 0.529
     - 7.582
     - 42.64
   * - 0.5/3, 2/0.5, 15/40
     - 6.63
     - 0.501
     - 7.365
     - 40.30
   * - 0.5/4, 3/1, 25/60
     - 6.08
     - 0.312
     - 7.459
     - 40.01
   * - 0.7/4, 3/0.7, 30/80
     - 5.81
     - 0.541
     - 7.529
     - 40.44

In the drive run of the fifth case the output gates took about 0.5 ns to
swing, and a drive fell from 90 to 10 % of its swing in about 0.3 ns.

4. Outcome
==========

The split cut the charge of the input stages to 0.25 to 0.50 pC, but the
slow gates slowed the drives through the middle of their swing, where all
four switches of each stage conduct, and the drive charge rose by 0.8 to
2.6 pC over the 4.29 pC of the plain inverter of 3/8 and 25/60 um. It was
not kept.
