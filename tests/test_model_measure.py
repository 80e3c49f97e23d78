# ----------------------------------------------------------------------------
# test_model_measure.py  raw files, block figures and netlists of the model bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

PERIOD = 10e-9
HIGH = 1.7


# ------------------------------------------------------------------ raw files ---

def test_raw_reader_known_vectors(tmp_path):
    code, log, _ = run_ngspice((CASES / "model_raw_known.sp").read_text(), tmp_path)
    assert code == 0, log
    transient, ac = waveforms.read_raw(tmp_path / "model_raw_known.raw")
    time = waveforms.vector(transient, "time")
    assert np.interp(0.5e-6, time, waveforms.vector(transient, "v(a)")) == pytest.approx(1.0, abs=1e-6)
    assert waveforms.vector(ac, "v(b)")[0] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    with pytest.raises(MeasureError, match="v\\(c\\) missing"):
        waveforms.vector(ac, "v(c)")


def test_raw_reader_fails_on_cut_and_garbled_files(tmp_path):
    code, log, _ = run_ngspice((CASES / "model_raw_known.sp").read_text(), tmp_path)
    assert code == 0, log
    blob = (tmp_path / "model_raw_known.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) - 40])
    with pytest.raises(MeasureError, match="cut short"):
        waveforms.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(MeasureError, match="garbled"):
        waveforms.read_raw(garbled)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="no plot"):
        waveforms.read_raw(empty)


# ----------------------------------------------------------------- waveforms ---

def test_window_figures():
    time = np.linspace(0, 4e-9, 4001)
    triangle = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    assert waveforms.mean(time, triangle, 0.5e-9, 2.5e-9) == pytest.approx(0.5, abs=1e-6)
    assert waveforms.integral(time, 2 * triangle, 0, 1e-9) == pytest.approx(1e-9, rel=1e-6)
    assert waveforms.peak_to_peak(time, triangle, 0.25e-9, 0.75e-9) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        waveforms.mean(time, triangle, 1e-9, 5e-9)
    with pytest.raises(MeasureError, match="out of order"):
        waveforms.mean(time, triangle, 2e-9, 1e-9)


def sawtooth_on_ramp(time, bump_at=None):
    """40 mV rising over 9 ns and falling in 1 ns every period, on a ramp of
    1 mV/ns, with an optional 30 mV triangle in the period from bump_at."""
    phase = np.mod(time, PERIOD)
    tooth = np.where(phase < 9e-9, phase / 9e-9, (PERIOD - phase) / 1e-9) * 40e-3
    values = tooth + time * 1e6
    if bump_at is not None:
        values += np.interp(time, [bump_at, bump_at + 4.5e-9, bump_at + 9e-9], [0, 30e-3, 0],
                            left=0, right=0)
    return values


def test_ripple_per_period_leaves_out_the_ramp():
    time = np.linspace(0, 100e-9, 100001)
    values = sawtooth_on_ramp(time)
    # each period rises by 40 + 9 mV; the window by 40 + 79 - 20 mV
    assert waveforms.period_peak_to_peak(time, values, PERIOD, 20e-9, 80e-9) == pytest.approx(
        49e-3, abs=1e-5)
    assert waveforms.peak_to_peak(time, values, 20e-9, 80e-9) == pytest.approx(99e-3, abs=1e-5)
    # a part period at the end is left out
    assert waveforms.period_peak_to_peak(time, values, PERIOD, 20e-9, 35e-9) == pytest.approx(
        49e-3, abs=1e-5)


@pytest.mark.parametrize("bump_at", [20e-9, 70e-9])
def test_worst_period_early_or_late(bump_at):
    time = np.linspace(0, 100e-9, 100001)
    values = sawtooth_on_ramp(time, bump_at)
    # the triangle peaks 4.5 ns into the tooth, 20 + 4.5 mV above its start
    assert waveforms.period_peak_to_peak(time, values, PERIOD, 20e-9, 80e-9) == pytest.approx(
        54.5e-3, abs=1e-5)


def test_ripple_per_period_fails_without_a_whole_period():
    time = np.linspace(0, 100e-9, 1001)
    values = sawtooth_on_ramp(time)
    with pytest.raises(MeasureError, match="shorter than one period"):
        waveforms.period_peak_to_peak(time, values, PERIOD, 20e-9, 29e-9)
    with pytest.raises(MeasureError, match="not above zero"):
        waveforms.period_peak_to_peak(time, values, 0.0, 20e-9, 80e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        waveforms.period_peak_to_peak(time, values, PERIOD, 20e-9, 120e-9)


def test_running_integral():
    time = np.linspace(0, 2e-9, 2001)
    running = waveforms.running_integral(time, np.full_like(time, 3e-3))
    assert running[0] == 0
    assert running[1000] == pytest.approx(3e-12, rel=1e-9)
    assert running[-1] == pytest.approx(6e-12, rel=1e-9)


def pulse(time, centre, charge, width=0.2e-9):
    """Triangle of the given area centred on each time in centre."""
    shape = np.zeros_like(time)
    for middle in np.atleast_1d(centre):
        shape += np.clip(1 - np.abs(time - middle) / width, 0, None) * charge / width
    return shape


def drives(fall_to_rise=0.2e-9):
    """drive1 falls at 2.5 ns, then the drives swap every half period. Each
    falling drive takes 0.5 ns, and the rising one starts fall_to_rise later,
    so with 0.2 ns they cross at 30 % of the swing, 0.35 ns after the edge.
    Ringing after each edge must not reach the settled levels."""
    time = np.arange(0, 100e-9, 1e-12)
    edges = np.arange(2.5e-9, 100e-9, PERIOD / 2)
    falling = np.clip((time[:, None] - edges) / 0.5e-9, 0, 1)
    rising = np.clip((time[:, None] - edges - fall_to_rise) / 0.5e-9, 0, 1)
    index = np.arange(len(edges))
    # drive1 falls at even edges and rises at odd ones
    drive1 = HIGH * (1 - (falling[:, index % 2 == 0] - rising[:, index % 2 == 1]).sum(axis=1))
    drive2 = HIGH * (rising[:, index % 2 == 0] - falling[:, index % 2 == 1]).sum(axis=1)
    ring = pulse(time, edges + 0.8e-9, 0.2 * 0.2e-9) - pulse(time, edges + 0.6e-9, 0.1 * 0.2e-9)
    return time, edges, drive1 + ring, drive2 + ring


def switch_currents(time, edges, pushed, drawn, decoy):
    """One stage: the rising plate pushes `pushed` back into the input and
    the falling plate draws `drawn` back from the output at each crossing.
    The other plate of each pair moves `decoy` back, then refills or
    delivers, which the reverse charge must not count."""
    crossing = edges + 0.35e-9
    later = edges + 1.8e-9
    side = {"rise_a": crossing[1::2], "rise_b": crossing[0::2]}
    after = {"rise_a": later[1::2], "rise_b": later[0::2]}
    currents = {}
    for plate, rises, falls in (("a", side["rise_a"], side["rise_b"]),
                                ("b", side["rise_b"], side["rise_a"])):
        refill = after["rise_b"] if plate == "a" else after["rise_a"]
        deliver = after["rise_a"] if plate == "a" else after["rise_b"]
        currents[("n", plate)] = (pulse(time, rises, -pushed) + pulse(time, falls, -decoy)
                                  + pulse(time, refill, 5 * decoy))
        currents[("p", plate)] = (pulse(time, falls, drawn) + pulse(time, rises, decoy)
                                  - pulse(time, deliver, 5 * decoy))
    return currents


def test_edge_figures_known_answer():
    time, edges, drive1, drive2 = drives()
    currents = {1: switch_currents(time, edges, 20e-15, 50e-15, 300e-15),
                2: switch_currents(time, edges, 10e-15, 5e-15, 300e-15)}
    figures = waveforms.edge_figures(time, drive1, drive2, currents, PERIOD, 20e-9, 80e-9)
    assert figures["swing"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["crossing"] == pytest.approx(0.30, abs=0.002)
    assert figures["edges"] == 11
    assert figures["reverse"][1] == pytest.approx(70e-15, abs=0.5e-15)
    assert figures["reverse"][2] == pytest.approx(15e-15, abs=0.5e-15)
    # both output switches draw at the crossing before the rising plate delivers
    assert figures["returned"][1] == pytest.approx(350e-15, abs=0.5e-15)
    assert figures["returned"][2] == pytest.approx(305e-15, abs=0.5e-15)


def test_crossing_level_follows_the_edge_offset():
    time, _, drive1, drive2 = drives(fall_to_rise=0.0)
    figures = waveforms.edge_figures(time, drive1, drive2, {}, PERIOD, 20e-9, 80e-9)
    assert figures["crossing"] == pytest.approx(0.50, abs=0.002)


def test_edge_figures_fail_without_clean_edges():
    time, _, drive1, drive2 = drives()
    with pytest.raises(MeasureError, match="crossings"):
        waveforms.edge_figures(time, drive1, drive1 * 0 + 2.0, {}, PERIOD, 20e-9, 80e-9)
    with pytest.raises(MeasureError, match="half a period"):
        waveforms.edge_figures(time, drive1, drive2, {}, 2 * PERIOD, 20e-9, 80e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        waveforms.edge_figures(time, drive1, drive2, {}, PERIOD, 20e-9, 120e-9)


def test_plate_swing_of_coupled_plates():
    # C 3 pF, 0.1 pF to ground and 0.05 pF between plates that move apart
    capacitor, ground, between = 3e-12, 0.1e-12, 0.05e-12
    matrix = {}
    for plate, other, drive, other_drive in (("a", "b", "d1", "d2"), ("b", "a", "d2", "d1")):
        matrix[(plate, plate)] = capacitor + ground + between
        matrix[(plate, other)] = -between
        matrix[(plate, drive)] = -capacitor
        matrix[(plate, other_drive)] = 0.0
    steps = waveforms.plate_swing(matrix, ["a", "b"], {"d1": 1.0, "d2": -1.0})
    expected = capacitor / (capacitor + ground + 2 * between)
    assert steps["a"] == pytest.approx(expected, rel=1e-9)
    assert steps["b"] == pytest.approx(-expected, rel=1e-9)
    del matrix[("b", "d2")]
    with pytest.raises(MeasureError, match="not measured"):
        waveforms.plate_swing(matrix, ["a", "b"], {"d1": 1.0, "d2": -1.0})


# ----------------------------------------------------------- bench on a fake ---

def fake_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fake corner\n.param vdd=1.8\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(CASES / "model_cells_fake.spice"), "SIGNOFF_VDD": "1.8"}
    return model_bench.Bench(environ)


def test_plates_of_a_fake_core(tmp_path):
    bench = fake_bench(tmp_path)
    levels = [1.76 + 1.5 * stage for stage in range(5)]
    stages = bench.plates(levels, 1.7)
    upper, lower, middle, plate = 6e-12, 6.4e-12, 0.2e-12, 0.1e-12
    # middle node first, then the plate that it carries
    step_middle = lower / (upper + lower + middle - upper ** 2 / (upper + plate))
    fraction = upper * step_middle / (upper + plate)
    series = upper * lower / (upper + lower)
    expected = [(3e-12, 0.1e-12, 200, 300), (2.8e-12, 0.2e-12, 250, 350),
                (series, series * (1 / fraction - 1), 400, 500),
                (series, series * (1 / fraction - 1), 450, 550)]
    for stage, (capacitor, parasitic, ron_n, ron_p) in zip(stages, expected):
        assert stage["c_f"] == pytest.approx(capacitor, rel=1e-4)
        assert stage["cpar_f"] == pytest.approx(parasitic, rel=1e-3)
        assert stage["ron_n_ohm"] == pytest.approx(ron_n, rel=1e-4)
        assert stage["ron_p_ohm"] == pytest.approx(ron_p, rel=1e-4)


def test_input_drop_of_a_fake_switch(tmp_path):
    assert fake_bench(tmp_path).input_drop()["input_ohm"] == pytest.approx(380, rel=1e-4)


@pytest.mark.parametrize("worst", [0, 3])
@pytest.mark.parametrize("kind", ["ron_n_ohm", "ron_p_ohm"])
def test_slowest_switch_anywhere(worst, kind):
    stages = [{"c_f": 3e-12, "cpar_f": 1e-13, "ron_n_ohm": 100.0, "ron_p_ohm": 150.0,
               "reverse_c": 1e-14 * (number + 1)} for number in range(4)]
    stages[worst][kind] = 400.0
    figures = model_bench.block_figures(stages)
    assert figures["tau_ns"] == pytest.approx(1.2, rel=1e-9)
    assert figures["cpar_ff"] == pytest.approx(100, rel=1e-9)
    assert figures["reverse_pc"] == pytest.approx(0.025, rel=1e-9)


# ------------------------------------------------------------------ netlists ---

FAKE_SWITCHES = """
.subckt pump_core v0 v1 v2 v3 vout drive1 drive2 vss
{lines}
.ends pump_core
"""


def switch_lines(swap=None):
    lines = []
    for stage in range(1, 5):
        vin, vout = model_bench.STAGE_NODES[stage - 1], model_bench.STAGE_NODES[stage]
        for side, other in (("a", "b"), ("b", "a")):
            plate, gate = f"xstage{stage}_plate_{side}", f"xstage{stage}_plate_{other}"
            lines.append(f"X{stage}n{side} {vin} {gate} {plate} {vin} sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15")
            lines.append(f"X{stage}p{side} {plate} {gate} {vout} {vout} sky130_fd_pr__pfet_01v8 w=6 l=0.15")
            if stage in model_bench.STACKED:
                lines.append(f"X{stage}c{side} {plate} xstage{stage}_mid_{side} sky130_fd_pr__cap_mim_m3_1 l=27 w=27")
    text = "\n".join(lines)
    return text.replace(*swap) if swap else text


def test_open_core_moves_the_switch_ends():
    core, ports = model_bench.open_core(FAKE_SWITCHES.format(lines=switch_lines()), ammeters=True)
    assert ports[:8] == ["v0", "v1", "v2", "v3", "vout", "drive1", "drive2", "vss"]
    assert {"sw_n1a", "sw_p4b", "xstage3_mid_a"} <= set(ports)
    assert "X1na sw_n1a xstage1_plate_b xstage1_plate_a v0 " in core
    assert "X4pb xstage4_plate_b xstage4_plate_a sw_p4b vout " in core
    plain, plain_ports = model_bench.open_core(FAKE_SWITCHES.format(lines=switch_lines()),
                                               ammeters=False)
    assert "sw_n1a" not in plain and "sw_n1a" not in plain_ports


@pytest.mark.parametrize("swap, reason", [
    (("X2pa xstage2_plate_a xstage2_plate_b v2", "X2pa xstage2_plate_a xstage2_plate_b v3"),
     "joins v3, not v2"),
    (("X3na v2 xstage3_plate_b xstage3_plate_a", "X3na xstage3_plate_b xstage3_plate_b xstage3_plate_a"),
     "does not join one plate"),
    (("xstage4_mid_b", "xstage4_mid_c"), "xstage4_mid_b not found"),
])
def test_open_core_fails_on_a_miswired_switch(swap, reason):
    with pytest.raises(model_bench.BenchError, match=reason):
        model_bench.open_core(FAKE_SWITCHES.format(lines=switch_lines(swap)), ammeters=True)


def test_open_core_fails_on_a_hierarchical_core():
    text = FAKE_SWITCHES.format(lines="xstage1 v0 v1 drive1 drive2 vss pump_stage")
    with pytest.raises(model_bench.BenchError, match="not the flat"):
        model_bench.open_core(text, ammeters=False)
    with pytest.raises(model_bench.BenchError, match="not found"):
        model_bench.open_core("* empty\n", ammeters=False)


def test_top_without_logic():
    top = (ROOT / "spice" / "pump_top.spice").read_text()
    pump = model_bench.top_subckt(top, "pump_nologic",
                                  ["xphase", "xdrive1", "xdrive2", "xsupply", "xcore", "xtubs",
                                   "xshutdown"], ["clock", "vss"])
    assert "pump_control" not in pump
    assert "cw_disch discharge vss" in pump and "cw_drive1 drive1 vss" in pump
    drive = model_bench.top_subckt(top, "drive_only", ["xphase", "xdrive1", "xdrive2", "xsupply"],
                                   ["clock", "vss"], {"xsupply": {"vdd": "vdd_header"}})
    assert "cw_disch" not in drive and "cw_vdrive vdrive vss" in drive
    supply = next(line for line in drive.splitlines() if line.startswith("xsupply"))
    assert " vdd_header vdrive " in supply and " vdd " not in supply
    with pytest.raises(model_bench.BenchError, match="no instance xcharger"):
        model_bench.top_subckt(top, "broken", ["xcharger"], ["vss"])


# ------------------------------------------------------------------ the bench ---

def test_bench_fails_without_its_inputs(tmp_path):
    script = ROOT / "model" / "model_bench.py"
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                            env=environ, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and " = " not in result.stdout
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environ.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "1.8"})
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                            env=environ, cwd=ROOT)
    assert result.returncode == 1
    assert "model bench failed" in result.stderr and "shutdown" in result.stderr
    assert " = " not in result.stdout
