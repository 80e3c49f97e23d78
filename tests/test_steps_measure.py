# ----------------------------------------------------------------------------
# test_steps_measure.py  figures of the supply and load step bench
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

LEVELS = {"S01": 1.5, "S02": 1.6, "S03": 1.7, "S04": 1.4,
          "S11": 1.9, "S12": 1.2, "S13": 1.3, "S14": 1.1,
          "S21": 1.0, "S22": 1.1, "S23": 1.2, "S24": 1.95}


def case(**values):
    return load_case("steps_known.sp", {**LEVELS, **values})


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["window_0_plate_pair_v"] == pytest.approx(1.7, abs=0.005)
    assert figures["window_1_plate_pair_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["window_2_plate_pair_v"] == pytest.approx(1.95, abs=0.005)
    assert figures["plate_pair_v"] == pytest.approx(1.95, abs=0.005)
    assert figures["window_0_node1_v"] == pytest.approx(1.0, abs=0.005)
    assert figures["window_1_node3_v"] == pytest.approx(3.1, abs=0.005)
    assert figures["window_2_node4_v"] == pytest.approx(4.2, abs=0.005)


# window 2 is kept low, because a window takes in the ramps at its edges
@pytest.mark.parametrize("values", [{"S11": 1.9, "S14": 1.1, "S24": 1.0},
                                    {"S11": 1.1, "S14": 1.9, "S24": 1.0}])
def test_worst_stage_in_either_order(ngspice, values):
    code, log, figures = ngspice(case(**values))
    assert figures["window_1_plate_pair_v"] == pytest.approx(1.9, abs=0.005)


def test_missing_plates_fail(ngspice):
    code, log, figures = ngspice(case().replace("xcore fake_core\n", ""))
    assert "plate_pair_v" not in figures
    assert "window_0_plate_pair_v" not in figures


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 1n $t_stop", "tran 1n 2u"))
    assert "plate_pair_v" not in figures
    assert "measure failed: simulation ended before the last window" in log
