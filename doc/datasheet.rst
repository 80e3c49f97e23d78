=====================================
fatstage-pump charge pump, SKY130
=====================================

1. Description
==============

fatstage-pump is a four-stage Pelliconi cross-coupled charge pump for the
SKY130 process. It lifts the 1.7 to 1.9 V rail to about 7.5 V at 100 uA, for
high-side drivers and program lines, and settles within 200 clock cycles of
enable. Each stage's nfet_01v8_lvt pair sits in an isolated p-well, inside a
deep n-well, tied to the stage input, and each pfet_01v8 pair sits in an
n-well tied to the stage output, so no switch sees body effect at any height
of the stack. The pump capacitors are cap_mim_m3_1 arrays, and the two
upper stages use two arrays in series so that no dielectric holds more than
about 3.7 V.

A 100 MHz clock enters the control logic, which synchronises enable, ramps
the plate drivers' rail (vdrive) through a segmented header, releases the
discharge and gates the phases. A cross-coupled NAND generator turns the
clock into two non-overlapping phases, and a two-stage inverter on vdrive
drives the bottom plates of each phase. When enable falls the phases
hold their last levels and g5v0d10v5 pull-downs with one time constant
discharge v0, every stage node and the output together.

The block diagram is shown below.

::

            enable  clock                                        vdd
               |      |                                           |
          +----v------v----+  run    +-----------------+    +-----v------+
          |  pump_control  |-------->| phase_generator |    |   input    |
          |  std cells     |         |  (NAND latch)   |    |   switch   |<- discharge
          +-+-----+-----+--+         +---+---------+---+    +-----+------+
            |     |     |        phase1  |         | phase2       | v0
    ready <-+     |     | ramp[7:0] +----v---+ +---v----+         |
                  |     +---------->| driver | | driver |<-- vdrive <- driver_supply
                  |                 +----+---+ +---+----+
                  |                drive1|  drive2 |
                  |         +------------v---------v-----------------------------+
                  |         | pump_core: stage1 -v1- stage2 -v2- stage3 -v3-     |
                  |         |            stage4 ---------------------------------+--> vout
                  |         +----------------------------------------------------+
                  | discharge
                  +-------------> shutdown: input switch, pull-downs on v0 to vout

2. Pins
=======

The pins of pump_top are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.7 to 1.9 V rail of the pump, the drivers and the logic
   * - vss
     - supply
     - ground and substrate
   * - clock
     - input
     - 100 MHz, 50 % duty, CMOS levels, edges of 100 ps to 1 ns (10 to 90 %)
   * - reset_n
     - input
     - asynchronous, active low; the stack is discharged while it is low
   * - enable
     - input
     - high runs the pump; its rise is synchronised, its fall acts at once
       without the clock
   * - vout
     - output
     - pumped output, about 7.5 V at 100 uA and 1.8 V
   * - ready
     - output
     - high once the ramp has ended and 200 cycles of run have passed; a
       timer, not a voltage detector

3. Operating conditions
=======================

The pump is specified under the conditions in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.7
     - 1.8
     - 1.9
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Clock frequency (MHz)
     -
     - 100
     -
   * - Clock edge at the pin, 10 to 90 % (ps)
     - 100
     -
     - 1000
   * - Load current (uA)
     - 0
     - 100
     - 100
   * - Load capacitance on vout (pF)
     -
     - 20
     -

The corners of the characterisation are tt (1.8 V, 27 C), ss_cold (ss
devices, 1.7 V, -40 C, low MIM capacitance), ff_hot (ff devices, 1.9 V,
125 C, high MIM capacitance) and ff_cold (ff devices, 1.9 V, -40 C, high
MIM capacitance), where the header drops least and the plates swing
widest.

The load is rated to 100 uA, the largest load that the benches of CI run
at every corner. A larger load adds about 0.16 V per 100 uA to the plate
pair of the delivering stage, which the stress rows have not been run
with.

A clock edge faster than 100 ps overshoots the phase generator's input
inverter: a design-review run of the generator alone gave 2.04 V across a
1.8 V device at ff_hot with a 25 ps edge and 1.99 V with a 68 ps edge.

A slow clock edge delays the phase2 request behind the phase1 request at
every falling clock edge, so the plate drives cross lower in the swing,
towards the 5 % at which the stack can fall into a period-two state. With
1 ns edges the phases bench (schematic generator and drivers, extracted
core) gave a lowest crossing of 0.382, 0.317, 0.449 and 0.366 of the swing
at tt, ss_cold, ff_hot and ff_cold in the clean-clone CI run of commit
6da2ee6, within 0.01 of the crossing with 100 ps edges. Edges slower than
1 ns have not been run with the present drivers; with the drivers before
them the crossing fell to 0.095 at ff_cold with 2 ns edges (design notes,
section 2.8), so 1 ns stays the limit. The benches drive the clock with a linear ramp
of 100 ps from 0 to 100 %, which is 80 ps from 10 to 90 %, slightly faster
than the minimum.

4. Electrical characteristics
=============================

The figures below come from the clean-clone CI run of commit 6da2ee6
(`make test`), with the pump core simulated from its extracted layout
(capacitance only) beside its tub junctions, the logic from the kit cells'
extracted layout, and the other blocks from their schematics. The model
column is the model bench of the same run at the same corner, against a run
of the whole pump without its logic. The pump bench feeds the clock through
50 Ohm with 100 ps edges and the supply through 0.5 Ohm, loads the output
with 20 pF and 100 uA, and reads the loaded figures from 2.5 to 2.9 us,
where the output stands within 0.2 % of its final value.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 20 14

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - Model (tt, ss_cold, ff_hot, ff_cold)
     - Limit
   * - Output at 100 uA (V)
     - 7.70
     - 7.18
     - 8.15
     - 8.31
     - 7.70, 7.16, 8.16, 8.29
     - at least 5.5; 6.0 at tt
   * - Output at 100 uA and 1.7 V supply (V)
     - 7.23
     - 7.18
     - 7.22
     -
     -
     - at least 5.5
   * - Model against transistors (%)
     -
     -
     -
     -
     - 0.03, 0.21, 0.13, 0.19
     - at most 5
   * - Output of Eq. 4 read literally, error (%)
     -
     -
     -
     -
     - 9.1, 12.6, 6.3, 7.0
     -
   * - Start-up, enable to 90 % (ns)
     - 1026
     - 1322
     - 893
     - 923
     -
     - at most 2000
   * - Output drift across the loaded window (mV)
     - 1.8
     - 4.8
     - 0.1
     - 0.1
     -
     - at most 10
   * - Ripple per clock period, 100 uA into 20 pF (mV)
     - 12.8
     - 10.5
     - 15.4
     - 14.3
     - 12.6, 10.4, 15.2, 13.9
     - at most 60
   * - Model ripple against the run without logic (%)
     -
     -
     -
     -
     - -1.4, -1.6, +0.2, -2.3
     -
   * - Supply power at 100 uA (mW)
     - 1.70
     - 1.45
     - 2.06
     - 1.89
     - 1.68, 1.43, 2.04, 1.87
     - at most 4 at tt
   * - Efficiency at 100 uA (%)
     - 45.4
     - 49.6
     - 39.6
     - 43.9
     - 45.8, 50.2, 39.9, 44.4
     - at least 30 at tt (40 stretch, 45 own row)
   * - Output with no load (V)
     - 8.35
     - 7.93
     - 8.74
     - 8.87
     -
     -
   * - Disable to 10 % of the no-load output (ns)
     - 706
     - 565
     - 890
     - 813
     -
     -
   * - Supply current disabled, clock running (uA)
     - 6.33
     - 5.89
     - 11.66
     - 6.82
     -
     - at most 5 at tt, not met
   * - Plate swing over vdd (%)
     -
     -
     -
     -
     - 95.6, 95.0, 95.7, 96.4
     - at least 90
   * - Plate-drive crossing in the pump, highest and lowest (fraction of the swing)
     - 0.42, 0.38
     - 0.35, 0.31
     - 0.46, 0.43
     - 0.42, 0.33
     -
     - below 0.5, above 0.1 (phases bench)

The model's supply power and efficiency are those of the run without the
logic, so they leave out the logic's share, about 0.013 mW at tt once the
clock gate has shut. The ripple is the largest peak-to-peak within one clock
period. The model's ripple is the dip at each plate crossing, from the
charge that the stage-4 switches draw back from the output and return, plus
the droop that the 20 pF load carries alone between crossings, both taken
from the drive run of the model bench. It is within 2.3 % of the run without
logic at every corner. The ripple over the whole 400 ns window, which takes
in the output's own drift, was 14.8, 16.2, 15.6 and 14.5 mV.

The model bench splits its supply power as listed below (same run). The
pumped power carries the load's charge through the input switch and each
stage's plates, five times the load. The drive power is the charge that the
header carries each period besides it: the drivers' own gate, drain and
crowbar charge and the charge of the core's parasitics and plate crossings
(design notes, section 2.9). The three parts add up to the model's supply
power, and the header loss is a part of the first two.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part of the supply power (mW)
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
   * - Pumped charge
     - 0.900
     - 0.850
     - 0.950
     - 0.950
   * - Drive charge (4.09, 3.18, 5.46 and 4.59 pC a period)
     - 0.737
     - 0.540
     - 1.037
     - 0.871
   * - Phase generator
     - 0.043
     - 0.036
     - 0.058
     - 0.047
   * - of which header loss
     - 0.064
     - 0.059
     - 0.079
     - 0.062

The drive charge stays above the plan's 4.0 pC at tt (section 10). With
ideal switches in place of the drivers the core alone takes 3.5 to 3.9 pC.

The drawn core alone (core bench, bench drives through 50 Ohm, extracted)
gave 7.56, 7.07, 8.00 and 8.07 V at 100 uA (tt, ss_cold, ff_hot, ff_cold),
and 7.554 to 7.555 V in ten mismatch draws at tt, in the same CI run.

5. Curves
=========

The output against load was taken from the model at tt with the parameters
of its block runs, beside runs of the whole pump without its logic (extracted
core) at each load, by `make model-sweep` (doc/model_sweep.rst lists every
point and its error). The sweep was run with the drivers of commit 6da2ee6.
The efficiency at 100 uA is 45.7 % on the transistors without the logic and
45.8 % in the model, and it rises to 56.6 % at 200 uA. The point at 25 MHz
is a listed miss of the model with the tt parameters (-5.96 %, within
2.2 % with its own block runs).

.. figure:: model_vout_load.png

   Output voltage against load at tt, model and extracted transistors.

.. figure:: model_efficiency_load.png

   Efficiency against load at tt, model and extracted transistors.

The start-up and ripple plots are drawn by scripts/datasheet_plots.py
(`make datasheet-plots`) from the output that the pump bench wrote in
the clean-clone CI run of commit 6da2ee6, at tt with the extracted core.

.. figure:: pump_startup.png

   Start-up from enable into 20 pF and 100 uA at tt.

.. figure:: pump_ripple.png

   Output ripple at 100 uA into 20 pF at tt.

.. figure:: pump_core_layout.png

   Layout of the pump core (layout/pump_core.tcl), drawn by
   scripts/layout_png.py from its GDS.

6. Stress through enable and disable
====================================

Every terminal pair of every device in the simulated netlist is measured
through the whole pump bench (enable, the loaded window, the sink stepped to
zero and the disable from the no-load output) and through the sequence bench
(a re-enable 200 ns into a discharge, then a clock stopped low with enable
high and a disable). The largest pairs in the clean-clone CI run of commit
6da2ee6 are listed below, the larger of the two benches at each corner.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Devices
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - Limit
   * - 1.8 V, pump core (V)
     - 1.68
     - 1.60
     - 1.76
     - 1.79
     - 2.0
   * - 1.8 V, phase generator (V)
     - 1.89
     - 1.83
     - 1.97
     - 1.98
     - 2.0
   * - 1.8 V, plate drivers (V)
     - 1.82
     - 1.73
     - 1.92
     - 1.92
     - 2.0
   * - 1.8 V, driver supply (V)
     - 1.86
     - 1.78
     - 1.95
     - 1.97
     - 2.0
   * - 1.8 V, kit cells of the logic (V)
     - 2.20
     - 2.21
     - 2.17
     - 2.26
     - 2.0, not met
   * - g5v0d10v5 (V)
     - 8.49
     - 8.03
     - 8.86
     - 9.06
     - 10.5
   * - MIM dielectric (V)
     - 3.46
     - 3.28
     - 3.63
     - 3.66
     - 5, the kit's model range
   * - Forward step of a stage tub, stage input above output (V)
     - 1.59
     - 1.57
     - 1.38
     - 1.72
     - 0.3, not met

After the stopped-clock disable the highest stage node was 0.08, 0.05, 0.18
and 0.16 V 1.1 us later (tt, ss_cold, ff_hot, ff_cold). The inner nodes of
the kit's dfrtp_1 flip-flops rise past the rail at their own clock edges, so
the logic holds the stress row open (section 10). The largest forward step
of the tubs comes at enable, in stage 1, in both benches (section 7).

7. Sequencing
=============

Enable low clears run, ready and the ramp and sets discharge at once,
without the clock. The input switch opens, the phase generator holds its
last phases (one high, one low) and the pull-downs discharge v0, every stage
node and vout with one time constant of about 300 ns, so the stages fall
together. A rise of enable passes a two-flip-flop synchroniser, which
releases the discharge as it passes, and run rises on the next rising clock
edge. The header then turns on its first four segments 7, 15, 23 and 31
cycles after run rises and the other four 47, 63, 79 and 95 cycles after,
so the plate swing ramps over 96 cycles while the output catches up, and
ready rises after 200 cycles of run. The last segments come more slowly,
because at ff_cold a swing that outran the charging stack put 2.01 V
across the stage-1 switches. Every
register but the synchroniser is clocked through a clock gate that is closed
while the pump is disabled and again once ready has risen. The gate opens
again if run, ready or the count is upset, so the registers return to the
settled state. An upset of the count's top bit drops ready for about 125
cycles, and the last two header segments are off until the count climbs
back past 80 and 96, which lowers the plate swing meanwhile. More than 50
upsets of run or ready within one enable period wrap the count, which turns
the header off and runs the soft start again.

The following limits of use were found in the design review of the
held-phase sequence (design review record, section 3).

- The clock must not stop while enable is high and the output is loaded.
  The output droops by about 4.3 mV/ns at 100 uA, and the first edge after
  the clock restarts swaps the plates over that droop. A stop longer than
  about 60 ns at ff_hot then puts more than 2.0 V across the stage-4
  switches. A stop followed by a disable is safe, because the phases are
  held.
- A re-enable 150 to 300 ns into a discharge brings the largest plate pair
  to 1.94 to 1.99 V at ff_hot on a block bench of the extracted core with
  full-swing drives (1.98 to 2.02 V on the schematic core). The whole pump holds the limit for a re-enable 200 ns into the
  discharge at every corner (sequence bench).
- An enable that falls within about 100 ps of a rise of run can leave a
  runt at the phases, which the drivers do not pass.
- At power-down, enable or reset_n must fall at least 1.5 us (five
  discharge time constants) before vdd leaves 1.7 V, so that the pull-downs
  empty the stack while the rail still drives them. A run that ramped the
  rail to zero over 1 us with enable high (design notes, section 1.9) left
  no 1.8 V pair above 1.37 V, but the load drew the output below v3, which
  forward-biases the stage-4 tub by up to 1.78 V, and v2 was left near
  2.5 V with the pull-downs off.
- At enable the input switch lifts v0 to the rail before the stack has
  charged, so the stage-1 p-well to deep n-well junction is forward-biased
  for a few hundred nanoseconds (1.59 V at tt and 1.72 V at ff_cold on the pump
  bench). In
  silicon it conducts and injects into the substrate at every enable
  (section 10).

8. Changes from the original process
====================================

The Pelliconi pump and the high-voltage pump of J.-F. Richard and Y. Savaria
("High Voltage Charge Pump Using Standard CMOS Technology", Sections III and
IV.A) were built in 0.8 um high-voltage CMOS with isolated wells and stacked
poly-metal capacitors. The changes for SKY130 and their reasons are listed
below.

- Isolated wells. Each stage's NMOS pair sits in an isolated p-well inside a
  deep n-well, with the p-well tied to the stage input, and each PMOS pair
  in an n-well tied to the stage output, inside the same deep n-well ring.
  In SKY130 the isolation of a p-well comes from the deep n-well under it,
  so each stage gets its own pair of tubs, the bulks follow the stage nodes
  and there is no body effect.
- Junctions standing at the output. The deep n-well of stage k stands at
  v_k, so the stage-4 tub holds the whole output to the substrate. The
  no-load output at 1.9 V was 8.87 V at ff_cold and 8.74 V at ff_hot in the
  CI run named in section 4, well under the 16.95 V breakdown of the kit's
  substrate to deep n-well junction model. The p-well to deep n-well
  junction of each stage holds one stage gain in reverse while the pump
  runs, but it is forward-biased at enable (section 7).
- Capacitors. The pump capacitors are cap_mim_m3_1 in place of stacked
  poly-metal capacitors, with the top plate on the stage node and the metal3
  bottom plate on the driver, so the bottom-plate parasitic loads the driver
  and not the stage. The kit states its MIM model for 0 to 5 V, so stages 3
  and 4 use two arrays in series.
- Thin-oxide switches. The 1.8 V switches hold 2.0 V between any two
  terminals, so the plate drivers run from vdrive, about 4 % below vdd, and
  the plates are large enough to keep the droop under 0.2 V.
- Input switch and pull-downs. The input switch and the pull-downs are
  g5v0d10v5 devices, which hold 10.5 V.

9. Control logic
================

The control logic is rtl/pump_control.sv, synthesised to sky130_fd_sc_hd
cells without set flip-flops and without gates of three or more series
transistors, and simulated in every whole-pump run from the kit cells'
extracted layout. It is also taken through the stock OpenROAD flow
(`make control-flow`) at the slow and fast corners with 5 % derates.

The logic's figures in the clean-clone CI run of commit 6da2ee6 are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Failures of the self-checking Icarus bench
     - 0
     - 0
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 3.92
     - at least 0
   * - Worst hold slack, slow and fast (ns)
     - 0.138
     - at least 0

The flow's own synthesis sizes and buffers the logic differently from the
netlist that the pump benches simulate (design notes, section 3.8).

10. Open items
==============

Five rows stand open in signoff/pending, each after three or more recorded
attempts.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Reason
   * - stress_1v8
     - The kit cells of the control logic reach 2.20 V (tt), 2.21 V
       (ss_cold), 2.17 V (ff_hot) and 2.26 V (ff_cold) between inner nodes
       of their dfrtp_1 flip-flops. No flip-flop of sky130_fd_sc_hd that
       could replace it holds 2.0 V at every corner on a bench of its own
       (doc/attempts/stress_1v8_flip_flop_survey.rst), so the row is out of
       reach with this library. Every hand-written block holds 2.0 V by its
       own rows.
   * - shutdown_current
     - 6.33 uA at tt with the clock running and enable low. The two
       free-running synchroniser flip-flops and the clock gate set the floor.
   * - pump_forward_step, sequence_forward_step
     - At enable v0 reaches the rail before the stack has charged, and the
       stage-1 p-well to deep n-well junction stands 1.38 to 1.72 V forward
       (pump and sequence benches). Three start-up changes were tried
       (doc/attempts/forward_step_*.rst) and none held 0.3 V.
   * - drive_charge
     - 4.09 pC a period at tt against the plan's 4.0 pC. The core's
       parasitics and plate crossings alone take 3.5 to 3.9 pC with ideal
       switches as drivers, and three driver designs that took less of
       their own charge lost more in the core
       (doc/attempts/drive_charge_*.rst).

The efficiency rows are met at tt: 45.4 % against 30 %, the stretch row's
40 % and the project's own 45 %.

The first blocks of a regulated mode, an output divider and a clocked
comparator (design notes, section 7), are built on benches of their own
and are not part of the pump yet. Two of their rows stand open: the divider
settles too slowly with the comparator's kick on its tap, and the
comparator's largest pair reaches 2.02 V at ff_cold with the divider as its
source.
