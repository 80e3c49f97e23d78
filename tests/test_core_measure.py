# ----------------------------------------------------------------------------
# test_core_measure.py  figures of the core bench
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT

AMPLITUDES = {"AMP1A": 1.5, "AMP1B": 1.4, "AMP2A": 1.6, "AMP2B": 1.9,
              "AMP3A": 1.7, "AMP3B": 1.3, "AMP4A": 1.2, "AMP4B": 1.6}


def case(drift="0", ripple="20m", **amplitudes):
    text = (CASES / "core_known.sp").read_text().replace("ROOT", str(ROOT))
    for name, value in {**AMPLITUDES, **amplitudes}.items():
        text = text.replace(name, str(value))
    return text.replace("DRIFT", drift).replace("RIPPLE", ripple)


# ------------------------------------------------------------- known answer ---

def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["vout_v"] == pytest.approx(7.0, abs=0.001)
    assert figures["ripple_mv"] == pytest.approx(40, rel=0.02)
    assert figures["vout_drift_mv"] == pytest.approx(0, abs=0.3)
    assert figures["v1_v"] == pytest.approx(3.0, abs=0.005)
    assert figures["v2_v"] == pytest.approx(4.5, abs=0.005)
    assert figures["v3_v"] == pytest.approx(6.0, abs=0.005)
    # the 3 V pairs at 0.5 us lie outside the window
    assert figures["plate_pair_v"] == pytest.approx(1.9, abs=0.005)


@pytest.mark.parametrize("drift", ["8m", "-8m"])
def test_drift_either_sign(ngspice, drift):
    # first and last quarters average 1/8 and 7/8 of the ramp
    code, log, figures = ngspice(case(drift=drift, ripple="0"))
    assert code == 0, log
    assert figures["vout_drift_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(8.0, abs=0.1)
    assert figures["vout_v"] == pytest.approx(7.0 + float(drift[:-1]) / 2000, abs=0.0005)


# ----------------------------------------------------------- worst of four ---

@pytest.mark.parametrize("worst", ["AMP1A", "AMP2B", "AMP3A", "AMP4B"])
def test_worst_plate_pair_anywhere(ngspice, worst):
    code, log, figures = ngspice(case(**{worst: 1.95}))
    assert code == 0, log
    assert figures["plate_pair_v"] == pytest.approx(1.95, abs=0.005)


# ------------------------------------------------------------------ failures ---

def test_missing_plates_fail(ngspice):
    code, log, figures = ngspice(case().replace("xcore fake_core\n", ""))
    assert "plate_pair_v" not in figures
    assert "vout_v" not in figures
    assert figures["measure_failures"] >= 4


def test_one_missing_stage_fails(ngspice):
    text = case().replace("xstage3 fake_stage", "xstage9 fake_stage")
    code, log, figures = ngspice(text)
    assert "plate_pair_v" not in figures
    assert "measure failed: pair_3" in log


def test_missing_output_fails(ngspice):
    text = case().replace("vripple vout vbase", "vripple vother vbase")
    code, log, figures = ngspice(text)
    assert "vout_v" not in figures
    assert "measure failed: vout_v" in log


def test_garbled_window_fails(ngspice):
    text = case().replace("set t_loaded_from = 1u", "set t_loaded_from = one")
    code, log, figures = ngspice(text)
    assert "vout_v" not in figures
    assert figures["measure_failures"] >= 1


def test_windows_out_of_order_fail(ngspice):
    text = case().replace("set t_loaded_to   = 1.4u", "set t_loaded_to   = 0.9u")
    code, log, figures = ngspice(text)
    assert "vout_v" not in figures
    assert "measure failed: window times out of order" in log


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 1n $t_stop", "tran 1n 1.2u"))
    assert "vout_v" not in figures
    assert "measure failed: simulation ended before the last window" in log
