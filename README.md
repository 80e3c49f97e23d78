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

The pump bench (benches/pump.sp) feeds the clock through 50 Ohm with 100 ps edges and the supply through 0.5 Ohm. It enables the pump into 20 pF and a 100 uA sink, measures the loaded output from 2.0 to 2.4 us and prints its drift across that window, steps the sink to zero at 2.4 us, and disables at 3.3 us from the no-load output. Every terminal pair of every device in the simulated netlist is measured through the whole run. The core is simulated from its extracted layout (capacitance only), beside pump_tubs, which holds the tub junctions that Magic does not extract. The logic's kit cells are extracted too. The phase generator, drivers, header and shutdown are schematic. The datasheet (doc/datasheet.rst) gives the full characteristics.

The table below gives the figures of the clean-clone CI run of commit 0317acf (extracted core, `make test`) at each corner, beside the model bench of the same run (model, against the whole pump without its logic) and the schematic core in the clean-clone CI run of commit 5a05bc0, whose phase generator and logic were the earlier ones. No whole-pump run of the present design used the schematic core.

| Figure | tt extracted | ss_cold extracted | ff_hot extracted | Model (tt, ss_cold, ff_hot) | Schematic, commit 5a05bc0 (tt, ss_cold, ff_hot) | Limit |
|---|---|---|---|---|---|---|
| Output at 100 uA (V) | 7.76 | 7.18 | 8.28 | 7.74, 7.16, 8.27 | 7.74, 7.16, 8.25 | at least 5.5; 6.0 at tt |
| Output at 100 uA, 1.7 V supply (V) | 7.26 | 7.18 | 7.31 |  | 7.24, 7.16, 7.28 | at least 5.5 |
| Model against transistors (%) |  |  |  | 0.21, 0.24, 0.04 |  | at most 5 |
| Output drift across the loaded window (mV) | 5.5 | 22.0 | 2.4 |  |  | at most 35 (own row) |
| Start-up to 90 % (ns) | 956 | 1201 | 841 |  | 982, 1236, 867 | at most 2000 |
| Ripple, 100 uA into 20 pF (mV) | 19.4 | 38.3 | 16.6 | 21.6, 21.9, 21.3 | 14.5, 16.4, 15.5 | at most 60 |
| Supply power at 100 uA (mW) | 2.24 | 1.96 | 2.73 |  | 2.25, 1.96, 2.76 | at most 4 at tt |
| Efficiency at 100 uA (%) | 34.7 | 36.7 | 30.3 |  | 34.4, 36.5, 29.9 | at least 30 at tt (40 stretch) |
| Largest 1.8 V device pair (V) | 2.20 | 2.19 | 2.17 |  | 2.22, 2.21, 2.16 | at most 2.0, not met |
| of which in the pump core, with the sequence bench (V) | 1.87 | 1.67 | 1.95 |  |  | at most 2.0 (own rows) |
| of which in the phase generator (V) | 1.89 | 1.83 | 1.97 |  |  | at most 2.0 (own rows) |
| of which in the plate drivers (V) | 1.83 | 1.73 | 1.92 |  |  | at most 2.0 (own rows) |
| of which in the driver supply (V) | 1.87 | 1.78 | 1.97 |  |  | at most 2.0 (own rows) |
| Largest g5v0d10v5 pair (V) | 8.59 | 8.06 | 9.01 |  | 8.59, 8.06, 9.01 | at most 10.5 |
| Output with no load (V) | 8.45 | 7.96 | 8.89 |  | 8.44, 7.95, 8.89 |  |
| Supply current disabled, clock running (uA) | 6.34 | 5.90 | 13.17 |  | 49, 46, 60 | at most 5 at tt (own row), not met |
| Plate-drive crossing in the pump, highest and lowest (of the swing) | 0.32, 0.16 | 0.27, 0.17 | 0.39, 0.21 |  |  |  |
| Stage node left 1.1 us after the stopped-clock disable (V) | 0.10 | 0.06 | 0.13 |  |  | -0.3 to 0.5 (own row) |

The kit cells of the logic hold the 1.8 V stress row open, and the disabled current stays above its own row, both in signoff/pending with their reasons. The phase generator now holds its phases when run falls, which took the stage-4 pair at the stopped-clock disable of the sequence bench from 2.14 V to 1.95 V at ff_hot. The phases bench (the generator and drivers into the drawn core) holds the plate crossing below half the swing and above a tenth of it, with no overlap, at every corner and in 20 fixed-seed draws (lowest crossing 0.17, highest 0.27 over the draws). The core bench carries the locked row core_output in signoff/pump_core.toml on the extracted core. The core, phases and shutdown benches were also run once at the six crossings of the ranges on the extracted core (doc/crossings.rst, `make crossings`): every block works there, the plate drives cross at 0.17 to 0.29 of the swing with no overlap, and the largest 1.8 V pair of the phase generator is 1.98 V (ff, 1.9 V, -40 C, low MIM capacitance).

CI time was measured in a clean clone of commit 6a5f4cc, on this machine with 8 cores: 14 min 37 s of wall time and 84.2 CPU minutes in all (4,999 s of user and 55 s of system time), of which the 174 ngspice runs took 80.7 core-minutes (4,843 s, read from /proc every 0.25 s while CI ran, so slightly low), against an aim of under 100. The eight whole-pump runs took about 63 of them. The same runs vary with the load on the machine: the clean-clone run of commit 0317acf, whose synthesised logic and decks are the same and whose figures are the same to the printed digits, took 18 min 26 s, 104.3 CPU minutes and 100.2 core-minutes of ngspice. The previous landing took 21 min 8 s and 126 CPU minutes in all. The clock gate now shuts once ready has risen, the logic lost a flip-flop, two buffers and its saturation logic (about 540 transistors against 620), and the whole-pump decks cap the internal step at 2 ns instead of at the print step, which took 15 to 29 % off each whole-pump run against the previous landing in the 0317acf run (design notes, sections 3.9 and 4.9). The block decks moved to the KLU solver with the same figures. On a 2-core machine the same work would take about 45 to 55 minutes, an estimate from the CPU time that was not run.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, next to ngspice, Yosys, Icarus Verilog, OpenROAD with its stock flow scripts, GNU make and Python 3 with pytest, NumPy and Matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

Magic, Netgen and KLayout draw and check the core. Two commands do all the set-up. The main job builds the logic netlist, the drawn core and its extraction and the stress lists, and runs the pump bench at the typical corner, printing its figures. The simulation is one ngspice run of about 10 to 15 minutes, which prints nothing until it ends. The job ends with status 0 once the figures are printed, whether or not they meet the rows (it runs benches/main.toml, which holds no rows), and fails when a build step or the simulation fails:

    make bench

The tests run pytest on the measurement code, then `signoff run` whole on each configuration in signoff/ (pump.toml and pump_core.toml), then print signoff/pending:

    make test

Records outside CI are make targets. `make crossings` runs the block benches at the crossings of the ranges and writes doc/crossings.rst. `make steps` runs the whole pump at ff_hot through a supply dip and a load step (benches/records.toml), `make supply-loss` ramps the rail to zero with the pump enabled at tt and ff_cold, and `make reenable` re-enables the core during its discharge at four delays. `make flip-flop-survey` puts every kit flip-flop that could replace the logic's dfrtp_1 on one bench at the four corners and writes doc/attempts/stress_1v8_flip_flop_survey.rst. `make model-sweep` sweeps the model against load, supply and clock with transistor points and writes doc/model_sweep.rst and its plots. `make datasheet-plots` draws the start-up and ripple plots from the tt pump run of the last `make test`, and `make layout-png` draws doc/pump_core_layout.png from the GDS. `make control-flow` takes the logic through the OpenROAD flow alone. The pump, sequence, steps and model benches probe the core by the extracted net names, so they run only with the drawn core.

## 4 Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| rtl/, tb/ | pump_control.sv and its self-checking Icarus testbench |
| flow/ | Yosys synthesis script of the control logic, and its OpenROAD flow configuration and constraints |
| layout/ | pump_core.tcl, the Magic script of the drawn core, and its make rules |
| model/ | the stage-gain model, its command bench and its sweep |
| scripts/ | the gate-level SPICE writer, the stress-pair lister, the crossing table, the flow figures and the datasheet and layout pictures |
| benches/ | the pump, sequence, core, shutdown, phases, supply, steps, supply-loss, re-enable and flip-flop benches with their measurement blocks, the blocks and cells shared by the whole-pump configurations (pump_cells.toml), the main job's configuration (main.toml) and those of the records outside CI |
| signoff/ | pump.toml, pump_core.toml, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their cases |
| doc/ | the datasheet, design notes, the design review record, the records of attempts at rows left open (doc/attempts), the crossing table, the model sweep and the plots |
