# ----------------------------------------------------------------------------
# test_pump_measure.py  figures of the whole-pump bench
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT


def case(amplitudes=(1.5, 1.9, 1.7, 1.6)):
    text = (CASES / "measure_known.sp").read_text().replace("ROOT", str(ROOT))
    for stage, amplitude in enumerate(amplitudes, 1):
        text = text.replace(f"AMP{stage}", str(amplitude))
    return text


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["vout_v"] == pytest.approx(7.0, rel=0.005)
    assert figures["ripple_mv"] == pytest.approx(40, rel=0.02)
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
    code, log, figures = ngspice(case().replace("xtop fake_top\n", ""))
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
