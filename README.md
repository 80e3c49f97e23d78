# fatstage-pump

fatstage-pump is a hard IP block for a SKY130 power-management chip. It is a four-stage Pelliconi cross-coupled charge pump that lifts the 1.7 to 1.9 V rail to about 7.5 V at 100 uA, for high-side drivers and program lines. Each stage's nfet_01v8_lvt pair sits in an isolated p-well tied to the stage input and each pfet_01v8 pair in an n-well tied to the stage output, so no switch sees body effect at any height of the stack. The plates are cap_mim_m3_1, driven from their own rail (vdrive) by tapered inverter chains. A segmented header ramps vdrive at enable, and g5v0d10v5 pull-downs with one time constant discharge the stack at disable.

## 1 Block diagram

The signal flow is shown below.

```
            enable  clock                                        vdd
               |      |                                           |
          +----v------v----+  run    +-----------------+    +-----v------+
          |  pump_control  |-------->| phase_generator |    |   input    |
          |  SystemVerilog |         |  (NAND latch)   |    |   switch   |<- discharge
          |  std cells     |         +---+---------+---+    +-----+------+
          +-+-----+-----+--+     phase1  |         | phase2       | v0 (decoupled)
    ready <-+     |     | ramp[7:0] +----v---+ +---v----+         |
                  |     +---------->| driver | | driver |<-- vdrive <- driver_supply
                  |                 +----+---+ +---+----+          (segmented header)
                  |                drive1|  drive2 |              |
                  |         +------------v---------v--------------v-------------+
                  |         | pump_core: stage1 -v1- stage2 -v2- stage3 -v3-    |
                  |         |            stage4 --------------------------------+--> vout
                  |         +-----+--------+--------+--------+--------+---------+
                  | discharge     v0       v1       v2       v3       vout
                  +-------------> shutdown: g5v0d10v5 pull-downs, one tau
```

When run falls the phase generator holds its last phases, one high and one low, so no edge reaches the plates at a disable and the plates keep their levels while the stack discharges.

## 2 Results

The pump bench (benches/pump.sp) feeds the clock through 50 Ohm with 100 ps edges and the supply through 0.5 Ohm. It enables the pump into 20 pF and a 100 uA sink, measures the loaded output from 2.0 to 2.4 us and prints its drift across that window, steps the sink to zero at 2.4 us, and disables at 3.3 us from the no-load output. Every terminal pair of every device in the simulated netlist is measured through the whole run. The core is simulated from its extracted layout (capacitance only), beside pump_tubs, which holds the tub junctions that Magic does not extract. The logic's kit cells are extracted too. The phase generator, drivers, header and shutdown are schematic.

The table below sets the figures of the clean-clone CI run of commit bf0e40f (extracted core, `make test`), whose circuits and benches are unchanged since, beside those of the previous landing's CI run, whose core was schematic with wire-load estimates and whose phase generator had the earlier set_b stack. No figure here comes from the model, which is not built yet.

Each corner has two columns: the figure of this run on the extracted core, then that of the previous run on the schematic core.

| Figure | tt extracted | tt previous | ss_cold extracted | ss_cold previous | ff_hot extracted | ff_hot previous | Limit |
|---|---|---|---|---|---|---|---|
| Output at 100 uA (V) | 7.73 | 7.74 | 7.15 | 7.16 | 8.25 | 8.25 | at least 5.5; 6.0 at tt |
| Output at 100 uA, 1.7 V supply (V) | 7.24 | 7.24 | 7.15 | 7.16 | 7.28 | 7.28 | at least 5.5 |
| Output drift across the loaded window (mV) | 5.4 |  | 22.0 |  | 2.3 |  | at most 35 (own row) |
| Start-up to 90 % (ns) | 971 | 982 | 1216 | 1236 | 858 | 867 | at most 2000 |
| Ripple, 100 uA into 20 pF (mV) | 21.3 | 14.5 | 40.1 | 16.4 | 19.2 | 15.5 | at most 60 |
| Supply power at 100 uA (mW) | 2.34 | 2.25 | 2.05 | 1.96 | 2.85 | 2.76 | at most 4 at tt |
| Efficiency at 100 uA (%) | 33.1 | 34.4 | 34.8 | 36.5 | 28.9 | 29.9 | at least 30 at tt (40 stretch) |
| Largest 1.8 V device pair (V) | 2.21 | 2.22 | 2.21 | 2.21 | 2.16 | 2.16 | at most 2.0, not met |
| of which in the pump core (V) | 1.87 | 1.90 | 1.67 | 1.69 | 1.95 | 1.98 | at most 2.0 (own row) |
| of which in the phase generator (V) | 2.03 | 2.02 | 1.86 | 1.93 | 2.06 | 2.06 | at most 2.0 (own row), not met |
| of which in the plate drivers (V) | 1.85 |  | 1.77 |  | 1.94 |  | at most 2.0 (own rows) |
| of which in the driver supply (V) | 1.84 |  | 1.76 |  | 1.93 |  | at most 2.0 (own row) |
| Largest g5v0d10v5 pair (V) | 8.56 | 8.59 | 8.03 | 8.06 | 8.98 | 9.01 | at most 10.5 |
| Plate pair, loaded (V) | 1.70 | 1.72 | 1.61 | 1.62 | 1.79 | 1.80 |  |
| Plate pair after disable (V) | 1.71 | 1.72 | 1.63 | 1.64 | 1.79 | 1.79 |  |
| Output with no load (V) | 8.41 | 8.44 | 7.92 | 7.95 | 8.86 | 8.89 |  |
| Disable to 10 % of the no-load output (ns) | 709 | 706 | 567 | 564 | 897 | 894 |  |
| Supply current disabled, clock running (uA) | 49 | 49 | 46 | 46 | 60 | 60 |  |

The 1.8 V stress row is not met. Inner nodes of the kit dfrtp_1 flip-flops rise past the rail, and the phase generator stays above 2.0 V at ff_hot on its 1.9 V rail. The sequence bench (benches/sequence.sp) re-enables halfway through a discharge, then stops the clock low with enable high and disables. At that disable the plates swap after the output has drooped, and stage 4 of the core sees more than 2.0 V (the design notes, section 2.6). These rows stand in signoff/pending with their reasons.

The core bench (benches/core.sp) drives the plates through 10 Ohm with the drivers' edges and a soft start, with no logic. It carries the locked row core_output in signoff/pump_core.toml, at every corner and in ten fixed-seed mismatch draws at tt, on the extracted core. On the schematic it gave 7.50 V (tt), 7.07 V (ss_cold) and 7.85 V (ff_hot), with plate pairs of 1.77, 1.67 and 1.88 V. The block benches were also run once at the crossings of the ranges, on schematic netlists (doc/crossings.rst).

CI time was measured in a clean clone of commit bf0e40f, on this machine with 8 cores: 29 min 22 s of wall time and 163 CPU minutes (9,770 s of user time), of which the whole-pump runs take nearly all. Each whole-pump run (4.5 us) took about 22 CPU minutes with the extracted core and eight runs in parallel, and each sequence run (3.5 us) about 17. The wall time meets the aim of 30 minutes on 8 cores, but the CPU time is above the aim of 100 core-minutes, so a 2-core machine would need about 80 minutes. The logic's kit cells still take most of each run.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, next to ngspice, Yosys, Icarus Verilog, GNU make and Python 3 with pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

Magic, Netgen and KLayout draw and check the core. Two commands do all the set-up. The main job builds the logic netlist, the drawn core and its extraction and the stress lists, and runs the pump bench at the typical corner, printing its figures:

    make bench

The tests run pytest on the measurement code, then `signoff run` whole on each configuration in signoff/ (pump.toml and pump_core.toml), then print signoff/pending:

    make test

Records outside CI are make targets: `make crossings` runs the block benches at the crossings of the ranges and writes doc/crossings.rst, `make steps` runs the whole pump at ff_hot through a supply dip and a load step, and `make layout-png` draws doc/pump_core_layout.png from the GDS. The pump, sequence and steps benches probe the plates by the extracted core's net names, so they run only with the drawn core.

## 4 Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| rtl/, tb/ | pump_control.sv and its self-checking Icarus testbench |
| flow/ | Yosys synthesis script of the control logic |
| layout/ | pump_core.tcl, the Magic script of the drawn core, and its make rules |
| scripts/ | the gate-level SPICE writer, the stress-pair lister, the crossing table and the layout picture |
| benches/ | the pump, sequence, core, shutdown, phases and steps benches with their measurement blocks, and the crossing configuration |
| signoff/ | pump.toml, pump_core.toml, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their cases |
| doc/ | design notes, the design review record, the crossing table and the layout picture |
