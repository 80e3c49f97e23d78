==================================================
drive charge attempt: the crossing moved by a skew
==================================================

1. Change
=========

With the two-stage driver of 3/8 and 25/60 um (nfet/pfet), the drives
crossed at 0.41 of the swing at tt and 0.47 at ff_hot, close to the 0.5 of
the phases rows. The crossing was moved down, and once up, by skewing
either the driver's input stage or the phase generator's output inverters
(XMPO and XMNO, 5 and 2 um), which delays one edge of the drive behind the
other.

2. Runs
=======

The drive run and the logic-free whole pump of the model bench, as in the
record of the four-stage chains (decks of the clean-clone CI run of commit
afda48a at tt, plain ngspice). The crossing is that of the whole pump.

3. Result
=========

.. list-table::
   :header-rows: 1

   * - Driver (um) and change
     - Drive charge (pC)
     - Crossing
     - Output (V)
     - Efficiency (%)
   * - 3/8, 25/60
     - 4.29
     - 0.407
     - 7.682
     - 45.06
   * - 4/10.5, 30/80
     - 4.25
     - 0.425
     - 7.730
     - 44.98
   * - 2.5/6.5, 20/50
     - 4.40
     - 0.423
     - 7.636
     - 44.93
   * - 2/8, 25/60
     - 4.67
     - 0.324
     - 7.622
     - 43.67
   * - 1.5/8, 25/60
     - 5.18
     - 0.259
     - 7.549
     - 42.02
   * - 2/10, 30/70
     - 5.01
     - 0.244
     - 7.597
     - 42.37
   * - 1.5/8, 30/70
     - 5.36
     - 0.213
     - 7.552
     - 41.43
   * - 2/8, 20/50
     - 4.64
     - 0.366
     - 7.593
     - 43.88
   * - 1.2/6, 20/50
     - 5.24
     - 0.304
     - 7.513
     - 42.14
   * - 3/8, 25/60; generator XMPO 3 um
     - 4.43
     - 0.370
     - 7.654
     - 44.47
   * - 3/8, 25/60; generator XMPO 2 um
     - 4.72
     - 0.324
     - 7.604
     - 43.33
   * - 3/8, 25/60; generator XMPO 1 um
     - 6.00
     - 0.194
     - 7.452
     - 40.31
   * - 3/8, 25/60; generator XMPO 0.6 um
     - 7.70
     - 0.109
     - 7.373
     - 38.72
   * - 3/8, 25/60; generator XMNO 1 um
     - 4.34
     - 0.481
     - 7.677
     - 44.92
   * - 3/8, 25/60; generator XMNO 0.5 um
     - 5.32
     - 0.595
     - 7.535
     - 41.35

The 3/8 and 25/60 um driver with the generator unchanged crossed at 0.472
at ff_hot (drive charge 5.87 pC), 0.348 at ss_cold and 0.372 at ff_cold.

4. Outcome
==========

Every delay that moved the crossing cost charge, on either side of about
0.4 to 0.48 of the swing. Below it both output switches of each stage stay
on while both plates are low, and the plates draw charge back from the
stage outputs; above it both input switches push charge back into the
inputs. A skewed stage also slows the edge that it delays, which keeps the
plates longer in the band where all four switches of a stage conduct. No
skew was kept; the crossing was placed instead by low-threshold nfets in
the driver (design notes, section 2.9).
