# fatstage-pump

fatstage-pump is a hard IP block for a SKY130 power-management chip. It is a four-stage Pelliconi cross-coupled charge pump that lifts the 1.7 to 1.9 V rail to about 7.5 V at 100 uA, for high-side drivers and program lines. Each stage's nfet_01v8_lvt pair sits in an isolated p-well tied to the stage input and each pfet_01v8 pair in an n-well tied to the stage output, so no switch sees body effect at any height of the stack. The plates are cap_mim_m3_1, driven from their own rail (vdrive) by two-stage inverters with low-threshold nfets. A segmented header ramps vdrive at enable, and g5v0d10v5 pull-downs with one time constant discharge the stack at disable.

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

The pump bench (benches/pump.sp) feeds the clock through 50 Ohm with 100 ps edges and the supply through 0.5 Ohm. It enables the pump into 20 pF and a 100 uA sink, measures the loaded output from 2.5 to 2.9 us, where it stands within 0.2 % of its final value at every corner, steps the sink to zero at 2.9 us, and disables at 3.8 us from the no-load output. The ripple is the largest peak-to-peak within one clock period of the loaded window. Every terminal pair of every device in the simulated netlist is measured through the whole run, and so is the largest forward step of a stage's tub (stage input above stage output). The core is simulated from its extracted layout (capacitance only), beside pump_tubs, which holds the tub junctions that Magic does not extract. The logic's kit cells are extracted too. The phase generator, drivers, header and shutdown are schematic. The datasheet (doc/datasheet.rst) gives the full characteristics.

The table below gives the figures of the clean-clone CI run of commit 6da2ee6 (extracted core, schematic drivers and generator, `make test`) at each corner, beside the model bench of the same run (model, against the whole pump without its logic).

| Figure | tt | ss_cold | ff_hot | ff_cold | Model (tt, ss_cold, ff_hot, ff_cold) | Limit |
|---|---|---|---|---|---|---|
| Output at 100 uA (V) | 7.70 | 7.18 | 8.15 | 8.31 | 7.70, 7.16, 8.16, 8.29 | at least 5.5; 6.0 at tt |
| Output at 100 uA, 1.7 V supply (V) | 7.23 | 7.18 | 7.22 |  |  | at least 5.5 |
| Model against transistors (%) |  |  |  |  | 0.03, 0.21, 0.13, 0.19 | at most 5 |
| Output drift across the loaded window (mV) | 1.8 | 4.8 | 0.1 | 0.1 |  | at most 10 (own row) |
| Start-up to 90 % (ns) | 1026 | 1322 | 893 | 923 |  | at most 2000 |
| Ripple per clock period, 100 uA into 20 pF (mV) | 12.8 | 10.5 | 15.4 | 14.3 | 12.6, 10.4, 15.2, 13.9 | at most 60 |
| Ripple over the whole loaded window (mV) | 14.8 | 16.2 | 15.6 | 14.5 |  |  |
| Model ripple against the run without logic (%) |  |  |  |  | -1.4, -1.6, +0.2, -2.3 |  |
| Supply power at 100 uA (mW) | 1.70 | 1.45 | 2.06 | 1.89 | 1.68, 1.43, 2.04, 1.87 | at most 4 at tt |
| Efficiency at 100 uA (%) | 45.4 | 49.6 | 39.6 | 43.9 | 45.8, 50.2, 39.9, 44.4 | at least 30 at tt, 40 stretch, 45 own row |
| Drive charge a period, besides the pumped charge (pC) |  |  |  |  | 4.09, 3.18, 5.46, 4.59 | at most 4.0 at tt (own row), not met |
| Largest 1.8 V device pair, pump and sequence benches (V) | 2.20 | 2.21 | 2.17 | 2.26 |  | at most 2.0, not met (kit flip-flops) |
| of which in the pump core (V) | 1.68 | 1.60 | 1.76 | 1.79 |  | at most 2.0 (own rows) |
| of which in the phase generator (V) | 1.89 | 1.83 | 1.97 | 1.98 |  | at most 2.0 (own rows) |
| of which in the plate drivers (V) | 1.82 | 1.73 | 1.92 | 1.92 |  | at most 2.0 (own rows) |
| of which in the driver supply (V) | 1.86 | 1.78 | 1.95 | 1.97 |  | at most 2.0 (own rows) |
| Largest g5v0d10v5 pair (V) | 8.49 | 8.03 | 8.86 | 9.06 |  | at most 10.5 |
| Largest forward step of a stage tub, at enable (V) | 1.59 | 1.57 | 1.38 | 1.72 |  | at most 0.3 (own rows), not met |
| Output with no load (V) | 8.35 | 7.93 | 8.74 | 8.87 |  |  |
| Supply current disabled, clock running (uA) | 6.33 | 5.89 | 11.66 | 6.82 |  | at most 5 at tt (own row), not met |
| Stage node left 1.1 us after the stopped-clock disable (V) | 0.08 | 0.05 | 0.18 | 0.16 |  | -0.3 to 0.5 (own row) |
| Plate-drive crossing in the pump, highest and lowest (of the swing) | 0.42, 0.38 | 0.35, 0.31 | 0.46, 0.43 | 0.42, 0.33 |  | below 0.5, above 0.1 (phases bench) |

The plate drivers are two inverter stages with low-threshold nfets, sized for efficiency (design notes, sections 2.9 to 2.11). They replaced a four-stage chain with a 120/320 um output, which gave 35.0 % at tt in the clean-clone CI run of commit 38011d6. The model bench splits its supply power into the pumped charge, the drive charge, the phase generator and the header loss at each corner (datasheet, section 4). The drive charge includes the core's parasitics and plate crossings, which take 3.5 to 3.9 pC with ideal switches as drivers, so the plan's 4.0 pC is not met after three recorded attempts (doc/attempts/drive_charge_*.rst). The kit cells of the logic hold the 1.8 V stress row open, out of reach with this cell library: no flip-flop of sky130_fd_sc_hd that could replace the logic's dfrtp_1 holds 2.0 V at every corner on a bench of its own (doc/attempts/stress_1v8_flip_flop_survey.rst). The tub junction of stage 1 is forward-biased at every enable, because the input switch lifts v0 to the rail before the stack has charged, and three start-up changes tried against it are recorded in doc/attempts. The disabled current stays above its own row. These five stand in signoff/pending with their reasons, beside two rows of the regulated mode's first blocks (below). The phases bench (the generator and drivers into the drawn core) holds the plate crossing below half the swing and above a tenth of it, with no overlap, at every corner and in 20 fixed-seed draws at tt, with 100 ps and with 1 ns clock edges (0.317 to 0.456 over the corners, 0.369 to 0.395 over the draws). The core bench carries the locked rows core_output at every corner and core_output_mismatch over ten draws in signoff/pump_core.toml, on the extracted core (SIGNOFF PASS).

The regulated mode (architecture, section 9.2) has its first two blocks built and judged on block benches of their own. They are not yet part of pump_top, so every figure above is the free-running pump's, and the clean-clone CI runs of commits d53f6e3 and aac9446, which added them, gave the same free-running figures. The divider bench loads the output divider with the clocked comparator, times its output steps once the string has settled with the clock running (the level is taken only while the pump is disabled), and reads sense just before each clock edge. The comparator bench drives sense from a source. Their figures in the clean-clone CI run of commit aac9446 (schematic) are listed below.

| Figure | tt | ss_cold | ff_hot | ff_cold | Limit (own rows) |
|---|---|---|---|---|---|
| Divider ratio, largest error over the four levels (%) | 0.05 | 0.19 | 0.10 | 0.08 | at most 0.5 |
| Highest tap with the output at 9.5 V (V) | 1.894 | 1.898 | 1.891 | 1.894 | at most 1.9 |
| String current at 6.75 V (uA) | 1.02 | 1.27 | 0.80 | 0.89 | at most 1.5 |
| Tap within 1 % after an output step (ns) | 4.98 | 165 | 310 | 285 | at most 5, not met |
| Kick of sense at a clock edge (mV) | 71 | 73 | 70 | 72 |  |
| Largest 1.8 V pair of the comparator, divider as source (V) | 1.91 | 1.91 | 2.003 | 2.019 | at most 2.0, not met |
| Comparator offset, worst of 30 draws (mV) | 6.0 | 6.0 | 6.0 | 6.0 | at most 10 |
| Comparator decision at 1 mV of overdrive (ns) | 1.86 | 2.22 | 1.68 | 1.40 | at most 2.5 |
| Comparator current with the clock stopped (nA) | 8.5 | 6.0 | 1058 | 5.6 | at most 100 at tt |

The comparator's kick and the divider's slow recovery from it are the open work of the regulated mode (design notes, section 7.3, and doc/attempts/divider_settle_kick.rst).

The last clean-clone CI runs, of commits 2be9e37 and f6d32cf (document wording only, the same simulations as commit 90b0d5a), with an empty HOME on this machine's 8 cores, took 52 min 32 s of wall time and 339.9 CPU minutes (20,222 s of user and 174 s of system time), and 45 min 40 s and 301.2 CPU minutes (17,919 s and 153 s), with the same verdicts and figures as the runs below: the machine ran the same work about 2.4 to 2.8 times slower per core that day, and at that speed CI is over its budgets of 30 minutes on 8 cores and about 150 core-minutes. CI time was also measured in a clean clone of commit aac9446 with an empty HOME, on this machine with 8 cores: 20 min 41 s of wall time and 134.7 CPU minutes in all (7,983 s of user and 99 s of system time). The clean-clone run of commit 90b0d5a, which changes only the model's code and a Makefile rule, took 19 min 30 s and 123.2 CPU minutes with the same figures; that of commit d53f6e3 took 20 min 55 s and 137.2 CPU minutes, and that of commit 6da2ee6, before the regulation blocks, 18 min 23 s and 112.0 CPU minutes; the comparator's 30 draws at four corners add about 13 CPU minutes. The ten whole-pump runs (the pump bench at four corners and at 1.7 V at tt and ff_hot, and the sequence bench at four corners) take most of it, about 7 to 8 CPU minutes each. On a 2-core machine the same work would take about 70 to 80 minutes at the speed of the earlier runs and about 170 minutes at that of the run of commit 2be9e37, estimates from the CPU time that were not run.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, next to ngspice, Yosys, Icarus Verilog, OpenROAD with its stock flow scripts, GNU make and Python 3 with pytest, NumPy and Matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

Magic, Netgen and KLayout draw and check the core. Two commands do all the set-up. The main job builds the logic netlist, the drawn core and its extraction and the stress lists, and runs the pump bench at the typical corner, printing its figures. The simulation is one ngspice run of about 6 to 10 minutes, which prints nothing until it ends; in clean clones with an empty HOME the whole job took 6 min 54 s (commit 6a7f8c1), 9 min 34 s (commit 9902eee) and 18 min 50 s (commit 2be9e37, on the day that CI ran 2.7 times slower) on this machine. The job ends with status 0 once the figures are printed, whether or not they meet the rows (it runs benches/main.toml, which holds no rows), and fails when a build step or the simulation fails:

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
| benches/ | the pump, sequence, core, shutdown, phases, supply, divider, comparator, steps, supply-loss, re-enable and flip-flop benches with their measurement blocks, the blocks and cells shared by the whole-pump configurations (pump_cells.toml), the main job's configuration (main.toml) and those of the records outside CI |
| signoff/ | pump.toml, pump_core.toml, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their cases |
| doc/ | the datasheet, design notes, the design review record, the records of attempts at rows left open (doc/attempts), the crossing table, the model sweep and the plots |
