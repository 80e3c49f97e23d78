# ----------------------------------------------------------------------------
# test_comparator_measure.py  figures of the regulation comparator
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

TRIPS = {"TRIP_RISE_UP": 3, "TRIP_FALL_UP": -6, "TRIP_RISE_DOWN": -5, "TRIP_FALL_DOWN": 4}
DELAYS = {"DELAY_FALL_UP": 1.2, "DELAY_FALL_DOWN": 2.3, "DELAY_RISE_UP": 0.7, "DELAY_RISE_DOWN": 3.1}
IDLE = {"IDLE_HIGH": 40, "IDLE_LOW": 70}


def case(**changes):
    values = {**TRIPS, **DELAYS, **IDLE, **changes}
    return load_case("comparator_known.sp", values)


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["offset_mv"] == pytest.approx(5.99, abs=0.05)
    assert figures["decision_ns"] == pytest.approx(3.101, abs=0.02)
    assert figures["idle_na"] == pytest.approx(70, abs=1)


# Odd trips on the rising-edge path and even ones on the falling-edge path,
# measured 0.01 mV towards the start of their ramp.
@pytest.mark.parametrize("trips, expected", [
    ({"TRIP_RISE_UP": -9, "TRIP_FALL_UP": 2, "TRIP_RISE_DOWN": 1, "TRIP_FALL_DOWN": 4}, 8.99),
    ({"TRIP_RISE_UP": 1, "TRIP_FALL_UP": -8, "TRIP_RISE_DOWN": 3, "TRIP_FALL_DOWN": 2}, 7.99),
    ({"TRIP_RISE_UP": 1, "TRIP_FALL_UP": 2, "TRIP_RISE_DOWN": 7, "TRIP_FALL_DOWN": -2}, 6.99),
    ({"TRIP_RISE_UP": -1, "TRIP_FALL_UP": 2, "TRIP_RISE_DOWN": 3, "TRIP_FALL_DOWN": -12}, 12.01),
])
def test_worst_trip_in_every_place(ngspice, trips, expected):
    code, log, figures = ngspice(case(**trips))
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("delays, expected", [
    ({"DELAY_FALL_UP": 4.2}, 4.201),
    ({"DELAY_FALL_DOWN": 3.6}, 3.601),
    ({"DELAY_RISE_UP": 4.4}, 4.401),
    ({"DELAY_RISE_DOWN": 0.9, "DELAY_FALL_DOWN": 1.8}, 1.801),
])
def test_worst_delay_in_every_place(ngspice, delays, expected):
    code, log, figures = ngspice(case(**delays))
    assert figures["decision_ns"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("high, low", [(90, 30), (30, 90)])
def test_idle_takes_the_larger_stop(ngspice, high, low):
    code, log, figures = ngspice(case(IDLE_HIGH=high, IDLE_LOW=low))
    assert figures["idle_na"] == pytest.approx(90, abs=1)


def test_missing_output_fails(ngspice):
    code, log, figures = ngspice(case().replace("babove ", "* babove "))
    assert not {"offset_mv", "decision_ns", "idle_na"} & set(figures)
    assert "measure failed" in log


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 50p $t_stop", "tran 50p 900n"))
    assert not {"offset_mv", "decision_ns", "idle_na"} & set(figures)
    assert "measure failed: simulation ended before the last window" in log


def test_trip_outside_the_ramp_fails(ngspice):
    code, log, figures = ngspice(case(TRIP_FALL_DOWN=40))
    assert "offset_mv" not in figures
    assert "measure failed: an edge path did not change its decision exactly once in a ramp" in log
    assert figures["decision_ns"] == pytest.approx(3.101, abs=0.02)


def test_swapped_sign_fails(ngspice):
    text = case().replace("(ramp(edge(time)) > trip", "(ramp(edge(time)) < trip")
    code, log, figures = ngspice(text)
    assert "offset_mv" not in figures
    assert "measure failed: a decision moved against the ramp" in log


def test_late_decision_fails(ngspice):
    code, log, figures = ngspice(case(DELAY_RISE_UP=7))
    assert "decision_ns" not in figures
    assert "measure failed: above did not follow a swap within one half period" in log


def test_running_clock_fails(ngspice):
    code, log, figures = ngspice(case().replace("772.5n 1 772.51n 0", "2000n 1 2001n 0"))
    assert "idle_na" not in figures
    assert "measure failed: clock not stopped high in its window" in log
