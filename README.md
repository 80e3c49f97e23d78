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

While run is low the phase generator parks phase1 high and phase2 low, so the plates keep their levels while the stack discharges.

## 2 Results

The pump bench feeds the clock through 50 Ohm with 100 ps edges and the supply through 0.5 Ohm. It enables the pump into 20 pF and a 100 uA sink, measures the loaded output from 2.5 to 3 us, steps the sink to zero, and disables at 3.9 us from the no-load output. Every terminal pair of every device in the simulated netlist is measured through the whole run.

The figures below come from the pump bench (benches/pump.sp) on schematic transistors, with the core's wire-load estimates and the logic's kit cells extracted. They were printed by `signoff run signoff/pump.toml`, run by `make test` in a clean clone of the commit that added this table. No figure here comes from an extracted layout or from the model, neither of which exists yet. The tt column is the nominal run, not a mismatch draw.

| Figure | tt (1.8 V, 27 C) | ss_cold (1.7 V, -40 C) | ff_hot (1.9 V, 125 C) | Limit |
|---|---|---|---|---|
| Output at 100 uA (V) | 7.74 | 7.16 | 8.25 | at least 5.5; 6.0 at tt |
| Output at 100 uA, 1.7 V supply (V) | 7.24 | 7.16 | 7.28 | at least 5.5 |
| Start-up to 90 % (ns) | 982 | 1236 | 867 | at most 2000 |
| Ripple, 100 uA into 20 pF (mV) | 14.5 | 16.4 | 15.5 | at most 60 |
| Supply power at 100 uA (mW) | 2.25 | 1.96 | 2.76 | at most 4 at tt |
| Efficiency at 100 uA (%) | 34.4 | 36.5 | 29.9 | at least 30 at tt (40 stretch) |
| Largest 1.8 V device pair (V) | 2.22 | 2.21 | 2.16 | at most 2.0, not met |
| of which in the pump core (V) | 1.90 | 1.69 | 1.98 | |
| of which in the phase generator (V) | 2.02 | 1.93 | 2.06 | |
| of which in the control logic (V) | 2.22 | 2.21 | 2.16 | |
| Largest g5v0d10v5 pair (V) | 8.59 | 8.06 | 9.01 | at most 10.5 |
| Largest MIM voltage (V) | 3.48 | 3.29 | 3.67 | kit model range 5 |
| Plate pair, loaded (V) | 1.72 | 1.62 | 1.80 | |
| Plate pair after disable (V) | 1.72 | 1.64 | 1.79 | |
| Output with no load (V) | 8.44 | 7.95 | 8.89 | |
| Disable to 10 % of the no-load output (ns) | 706 | 564 | 894 | |
| Supply current disabled, clock running (uA) | 49 | 46 | 60 | |

The 1.8 V stress row is not met. The pump core and the drivers stay under 2.0 V at every corner, but inner nodes of the kit dfrtp_1 flip-flops rise past the rail to 2.24 V, and the phase generator reaches 2.06 V on the 1.9 V rail. The design notes record the attempts, and signoff/pending carries the row with its best figure. The five fixed-seed mismatch draws at tt gave outputs from 7.73 to 7.74 V and 1.8 V device pairs from 2.23 to 2.25 V.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, next to ngspice, Yosys, Icarus Verilog, GNU make and Python 3 with pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

Two commands do all the set-up. The main job builds the logic netlist and the stress list and runs the pump bench at the typical corner, printing its figures:

    make bench

The tests run pytest on the measurement code, then `signoff run` whole on each configuration in signoff/, then print signoff/pending:

    make test

## 4 Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| rtl/, tb/ | pump_control.sv and its self-checking Icarus testbench |
| flow/ | Yosys synthesis script of the control logic |
| scripts/ | the gate-level SPICE writer and the stress-pair lister |
| benches/ | the pump bench and its measurement block |
| signoff/ | pump.toml, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their cases |
| doc/ | design notes and the design review record |
