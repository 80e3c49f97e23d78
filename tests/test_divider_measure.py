# ----------------------------------------------------------------------------
# test_divider_measure.py  figures of the output divider taps
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import load_case

IDEAL = (0.2, 0.192, 1.2 / 6.5, 1.2 / 6.75)
HALF_PERIOD = 5.0
LEAD = 0.2


def case(ratios=IDEAL, lag=1.0, tau_up=1.0, tau_down=1.0, kick=4.0):
    values = {f"RATIO{tap}": ratio for tap, ratio in enumerate(ratios)}
    values.update({"LAG": lag, "TAUUP": tau_up, "TAUDOWN": tau_down, "KICK": kick})
    return load_case("divider_known.sp", values)


def first_edge_after(time_ns):
    """Settling time read at the clock edges, in ns."""
    return math.ceil(time_ns / HALF_PERIOD) * HALF_PERIOD - LEAD


def test_known_figures(ngspice):
    code, log, figures = ngspice(case(tau_up=1.0, tau_down=0.5))
    assert code == 0, log
    for tap, ratio in enumerate(IDEAL):
        assert figures[f"ratio{tap}"] == pytest.approx(ratio, rel=1e-4)
    assert figures["ratio_error_pct"] < 0.01
    assert figures["tap_max_v"] == pytest.approx(1.9, abs=0.002)
    assert figures["current_ua"] == pytest.approx(1.25, abs=0.005)
    assert figures["settle_ns"] == pytest.approx(first_edge_after(math.log(100)), abs=0.005)
    assert figures["kickback_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("errors", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_ratio_in_either_place(ngspice, errors):
    ratios = list(IDEAL)
    ratios[1] *= 1 + errors[0] / 100
    ratios[3] *= 1 + errors[1] / 100
    code, log, figures = ngspice(case(ratios))
    assert figures["ratio1"] == pytest.approx(ratios[1], rel=1e-4)
    assert figures["ratio3"] == pytest.approx(ratios[3], rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("taus", [(3.0, 1.0), (1.0, 3.0)])
def test_slow_step_in_either_direction(ngspice, taus):
    code, log, figures = ngspice(case(tau_up=taus[0], tau_down=taus[1]))
    assert figures["settle_ns"] == pytest.approx(first_edge_after(3 * math.log(100)), abs=0.005)


def test_overshoot_counts(ngspice):
    code, log, figures = ngspice(case(lag=-0.5, tau_up=2.0))
    assert figures["settle_ns"] == pytest.approx(first_edge_after(2 * math.log(50)), abs=0.005)


def test_tap_that_starts_the_wrong_way(ngspice):
    code, log, figures = ngspice(case(lag=2.0, tau_up=2.0, tau_down=2.0))
    assert figures["settle_ns"] == pytest.approx(first_edge_after(2 * math.log(200)), abs=0.005)


def test_late_edge_counts(ngspice):
    code, log, figures = ngspice(case(tau_up=2.2))
    assert figures["settle_ns"] == pytest.approx(first_edge_after(2.2 * math.log(100)), abs=0.005)
    assert figures["settle_ns"] == pytest.approx(14.8, abs=0.005)


@pytest.mark.parametrize("kick", [3.0, 6.0, -3.0])
def test_kickback_either_way(ngspice, kick):
    code, log, figures = ngspice(case(kick=kick))
    assert figures["kickback_mv"] == pytest.approx(abs(kick), abs=0.01)
    assert figures["ratio_error_pct"] < 0.01


def test_tap_that_does_not_follow_fails(ngspice):
    code, log, figures = ngspice(case().replace("bsense sense 0 v = v(ratio) * (v(vout)",
                                                "bsense sense 0 v = v(ratio) * (6"))
    assert "settle_ns" not in figures
    assert "measure failed: sense did not follow the vout step" in log


def test_missing_sense_fails(ngspice):
    code, log, figures = ngspice(case().replace("bsense ", "* bsense "))
    assert "ratio0" not in figures
    assert "settle_ns" not in figures
    assert "kickback_mv" not in figures
    assert "measure failed: kickback" in log
    assert figures["measure_failures"] >= 1


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 0.1n $t_stop", "tran 0.1n 15u"))
    assert "tap_max_v" not in figures
    assert "measure failed: simulation ended before the last window" in log


def test_vout_below_budget_fails(ngspice):
    code, log, figures = ngspice(case().replace("16.3u    9.5   18u      9.5", "16.3u    8.0   18u      8.0"))
    assert "tap_max_v" not in figures
    assert "measure failed: vout is not at its 9.5 V budget" in log


def test_steps_one_way_only_fail(ngspice):
    code, log, figures = ngspice(case().replace("set t_steps     = ( 2u 3u 6u 7u 10u 11u 14u 15u )",
                                                "set t_steps     = ( 2u 6u 10u 14u )"))
    assert "settle_ns" not in figures
    assert "measure failed: an up and a down step expected" in log


def test_two_steps_suffice(ngspice):
    code, log, figures = ngspice(case(tau_up=1.0, tau_down=0.5).replace(
        "set t_steps     = ( 2u 3u 6u 7u 10u 11u 14u 15u )", "set t_steps     = ( 14u 15u )"))
    assert figures["settle_ns"] == pytest.approx(first_edge_after(math.log(100)), abs=0.005)
