# ----------------------------------------------------------------------------
# test_sequence_measure.py  figures of the mode-change bench
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

DEFAULTS = {"REA1": 1.5, "REA2": 1.9, "REA3": 1.7, "REA4": 1.6,
            "STA1": 1.2, "STA2": 1.3, "STA3": 1.8, "STA4": 1.1,
            "LEFT1": 0.1, "LEFT2": 0.2, "LEFT3": 0.3, "FWD0": 0}


def case(**values):
    return load_case("sequence_known.sp", {**DEFAULTS, **values})


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["vout_disable_v"] == pytest.approx(7.0, abs=0.01)
    assert figures["vout_reenable_v"] == pytest.approx(3.5, abs=0.01)
    assert figures["reenable_fraction"] == pytest.approx(0.5, abs=0.005)
    assert figures["vout_stop_v"] == pytest.approx(6.0, abs=0.01)
    assert figures["plate_pair_reenable_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["plate_pair_stop_v"] == pytest.approx(1.8, abs=0.005)
    assert figures["stack_left_v"] == pytest.approx(0.3, abs=0.005)
    assert figures["run_left_v"] == pytest.approx(0.0, abs=0.005)
    assert figures["forward_step_v"] == pytest.approx(0.4732, abs=0.002)
    assert figures["forward_step_stage"] == 4


@pytest.mark.parametrize("forward, step, stage", [(0.8, 0.5996, 1), (0.5, 0.4732, 4)])
def test_largest_forward_step_in_either_order(ngspice, forward, step, stage):
    code, log, figures = ngspice(case(FWD0=forward))
    assert code == 0, log
    assert figures["forward_step_v"] == pytest.approx(step, abs=0.002)
    assert figures["forward_step_stage"] == stage


def test_missing_stage_node_fails(ngspice):
    code, log, figures = ngspice(case().replace("vv0  v0  vb0", "vv0  v0_gone  vb0"))
    assert "forward_step_v" not in figures
    assert "measure failed: forward step" in log


@pytest.mark.parametrize("values", [
    {"REA1": 1.95, "REA4": 1.2, "STA1": 1.1, "STA4": 1.85},
    {"REA1": 1.2, "REA4": 1.95, "STA1": 1.85, "STA4": 1.1},
])
def test_worst_plate_pair_in_either_order(ngspice, values):
    code, log, figures = ngspice(case(**values))
    assert figures["plate_pair_reenable_v"] == pytest.approx(1.95, abs=0.005)
    assert figures["plate_pair_stop_v"] == pytest.approx(1.85, abs=0.005)


@pytest.mark.parametrize("values", [
    {"LEFT1": 0.4, "LEFT3": 0.05},
    {"LEFT1": 0.05, "LEFT3": 0.4},
])
def test_highest_node_left_in_either_order(ngspice, values):
    code, log, figures = ngspice(case(**values))
    assert figures["stack_left_v"] == pytest.approx(0.4, abs=0.005)


def test_run_still_high_is_seen(ngspice):
    text = case().replace("2.5u 1.8 2.501u 0)", "2.5u 1.8 3.7u 1.8)")
    code, log, figures = ngspice(text)
    assert figures["run_left_v"] == pytest.approx(1.8, abs=0.005)


def test_missing_plates_fail(ngspice):
    code, log, figures = ngspice(case().replace("xcore fake_core\n", ""))
    assert "plate_pair_reenable_v" not in figures
    assert "stack_left_v" not in figures
    assert figures["measure_failures"] >= 2


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 1n $t_stop", "tran 1n 3u"))
    assert "stack_left_v" not in figures
    assert "measure failed: simulation ended before the last window" in log


def test_events_out_of_order_fail(ngspice):
    code, log, figures = ngspice(case().replace("set t_reenable    = 1.4u", "set t_reenable    = 1.1u"))
    assert "vout_reenable_v" not in figures
    assert "measure failed: event times out of order" in log
