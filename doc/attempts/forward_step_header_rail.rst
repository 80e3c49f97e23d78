===============================================
forward step attempt: v0 brought up with vdrive
===============================================

1. Change
=========

At enable the input switch lifts v0, the input and p-well of stage 1, to
vdd 70 ns before the first header segment turns on, while v1, the output
and deep n-well of stage 1, is still discharged. The attempt removed the
input switch and tied v0 to vdrive, so that v0 rises with the plate swing
as the header segments turn on. The v0 pull-down resistor was shortened
from 35.5 to 8.2 um, because v0 then carries the 31 pF of vdrive
decoupling and must still fall with the other nodes at a disable.

2. Run
======

The whole pump without its logic, as the model bench runs it: phase
generator, drivers, header, the extracted core with pump_tubs, and the
shutdown block, into 20 pF and 100 uA, with discharge, run and the eight
ramp inputs from sources at the times that the logic gives them (one
segment every 8 cycles, the ramp of that time). The tub junctions are the
fixed capacitors of pump_tubs. The figure is the largest v_k - v_k+1 over
the first 2.4 us, from the saved node voltages.

3. Result
=========

The largest forward step before and after the change is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input switch from vdd
     - v0 on vdrive
   * - tt
     - 1.589 V at 91 ns (stage 1)
     - 0.738 V at 179 ns (stage 1), above 0.3 V for 274 ns
   * - ss_cold
     - not run
     - 0.899 V at 200 ns (stage 1)
   * - ff_cold
     - 0.719 V at 176 ns (stage 1)
     - 0.851 V at 179 ns (stage 1)

The loaded output at tt fell from 7.763 to 7.655 V, because the pumped
current now passes the header too.

4. Outcome
==========

The step halved at tt but stayed above 0.3 V at every corner run. The
first segment lifts vdrive, and with it v0, to 0.78 V within 25 ns, and
the stage-1 pfet switches do not pass charge to v1 until the swing exceeds
their threshold (|Vt| near 0.95 V), so v1 stays near ground while v0
rises. The change was not kept.
