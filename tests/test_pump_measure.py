# ----------------------------------------------------------------------------
# test_pump_measure.py  figures of the whole-pump bench
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT


def case(amplitudes=(1.5, 1.9, 1.7, 1.6), bumps=(0, 0)):
    text = (CASES / "measure_known.sp").read_text().replace("ROOT", str(ROOT))
    for stage, amplitude in enumerate(amplitudes, 1):
        text = text.replace(f"AMP{stage}", str(amplitude))
    return text.replace("BUMP0", str(bumps[0])).replace("BUMP3", str(bumps[1]))


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["vout_v"] == pytest.approx(7.0, rel=0.005)
    assert figures["ripple_mv"] == pytest.approx(40, rel=0.02)
    assert figures["ripple_window_mv"] == pytest.approx(40, rel=0.02)
    assert figures["vout_drift_mv"] == pytest.approx(0, abs=1)
    assert figures["supply_mw"] == pytest.approx(1.8, rel=0.005)
    assert figures["efficiency_pct"] == pytest.approx(100 * 7.0 * 100e-6 / 1.8e-3, rel=0.005)
    # the ripple source sits at -20 mV before it starts, so 90 % comes 3 ns late
    assert figures["startup_ns"] == pytest.approx(903, abs=3)
    assert figures["plate_pair_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["plate_pair_off_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["vout_noload_v"] == pytest.approx(8.0, rel=0.005)
    assert figures["discharge_ns"] == pytest.approx(720, abs=5)
    assert figures["shutdown_ua"] == pytest.approx(1000, rel=0.005)
    assert figures["forward_step_v"] == pytest.approx(-0.08, abs=0.002)
    assert figures["forward_step_stage"] == 4


# ------------------------------------------------------------------- ripple ---

SAWTOOTH = "vripple vout vbase pulse(-20m 20m 3u 99n 1n 0 100n)"


def test_ripple_per_period_leaves_out_the_drift(ngspice):
    # 40 mV sawtooth rising over 99 ns on a ramp of 0.2 mV/ns: each period
    # rises by 40 + 19.8 mV, the whole window by 100 + 40 - 0.2 mV
    text = case().replace("1.1u 7 4u 7 4.5u 8", "1.1u 7 3.5u 7 4u 7.1 4.5u 8")
    text = text.replace("vripple vout vbase pulse(-20m 20m 3u 50n 50n 0 100n)", SAWTOOTH)
    code, log, figures = ngspice(text)
    assert code == 0, log
    assert figures["ripple_mv"] == pytest.approx(59.8, abs=0.5)
    assert figures["ripple_window_mv"] == pytest.approx(139.8, abs=0.5)


@pytest.mark.parametrize("start", [3.6e-6, 3.8e-6])
def test_worst_period_early_or_late(ngspice, start):
    # a 60 mV triangle over one period lifts that period's peak to 80 mV
    bump = f"vbump vout vmid pwl(0 0 {start:g} 0 {start + 50e-9:g} 60m {start + 100e-9:g} 0)"
    text = case().replace("vripple vout vbase", bump + "\nvripple vmid vbase")
    code, log, figures = ngspice(text)
    assert code == 0, log
    assert figures["ripple_mv"] == pytest.approx(100, abs=0.5)
    assert figures["ripple_window_mv"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("line, reason", [
    ("", "t_period missing or not above zero"),
    ("set t_period      = 0", "t_period missing or not above zero"),
    ("set t_period      = -10n", "t_period missing or not above zero"),
    ("set t_period      = 0.6u", "loaded window shorter than one clock period"),
])
def test_bad_clock_period_fails(ngspice, line, reason):
    code, log, figures = ngspice(case().replace("set t_period      = 100n", line))
    assert "ripple_mv" not in figures
    assert "vout_v" not in figures
    assert f"measure failed: {reason}" in log


# ------------------------------------------------------------- forward step ---

@pytest.mark.parametrize("bumps, step, stage", [((0.7, 0.38), 0.6, 1), ((0.4, 0.68), 0.6, 4),
                                                ((0.25, 0.0), 0.15, 1)])
def test_largest_forward_step_in_either_order(ngspice, bumps, step, stage):
    code, log, figures = ngspice(case(bumps=bumps))
    assert code == 0, log
    assert figures["forward_step_v"] == pytest.approx(step, abs=0.002)
    assert figures["forward_step_stage"] == stage


@pytest.mark.parametrize("node", ["bv0 v0", "bv3 v3"])
def test_missing_stage_node_fails(ngspice, node):
    text = case().replace(f"{node} 0", f"{node}_gone 0")
    code, log, figures = ngspice(text)
    assert "forward_step_v" not in figures
    assert "measure failed: forward step" in log


@pytest.mark.parametrize("late, drift", [(7.05, 40), (6.95, 40), (7.1, 80)])
def test_drift_across_the_loaded_window(ngspice, late, drift):
    # the output moves linearly from 7 V at 3.5 us to LATE at 4 us, so the
    # averages of the first and last fifths lie 0.8 of that move apart
    text = case().replace("1.1u 7 4u 7 4.5u 8", f"1.1u 7 3.5u 7 4u {late} 4.5u 8")
    code, log, figures = ngspice(text)
    assert figures["vout_drift_mv"] == pytest.approx(drift, abs=1.5)


@pytest.mark.parametrize("amplitudes", [(1.9, 1.2, 1.3, 1.4), (1.2, 1.3, 1.4, 1.9)])
def test_worst_plate_pair_in_either_order(ngspice, amplitudes):
    code, log, figures = ngspice(case(amplitudes))
    assert figures["plate_pair_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["plate_pair_off_v"] == pytest.approx(1.9, abs=0.005)


def test_missing_plates_fail(ngspice):
    code, log, figures = ngspice(case().replace("xtop vbase fake_top\n", ""))
    assert "plate_pair_v" not in figures
    assert "vout_v" not in figures
    assert figures["measure_failures"] >= 4


def test_enable_that_never_rises_fails(ngspice):
    text = case().replace("100.1n 1.8 5u 1.8 5.0001u 0", "100.1n 0 5u 0 5.0001u 0")
    code, log, figures = ngspice(text)
    assert "startup_ns" not in figures
    assert "measure failed: t_enabled" in log


def test_short_simulation_fails(ngspice):
    # the loaded window lies past the end, where meas would average to zero
    code, log, figures = ngspice(case().replace("tran 1n $t_stop", "tran 1n 3u"))
    assert "vout_v" not in figures
    assert "measure failed: simulation ended before the last window" in log


def test_windows_out_of_order_fail(ngspice):
    code, log, figures = ngspice(case().replace("set t_loaded_to   = 4u", "set t_loaded_to   = 3u"))
    assert "vout_v" not in figures
    assert "measure failed: window times out of order" in log
