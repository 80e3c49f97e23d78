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

RESULTS_TABLE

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
