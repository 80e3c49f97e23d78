# ----------------------------------------------------------------------------
# test_shutdown_measure.py  figures of the stack discharge
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import CASES, ROOT

NODES = (1.8, 3.5, 5.2, 6.9, 8.6)


def case(taus=(300, 300, 300, 300, 300)):
    text = (CASES / "shutdown_known.sp").read_text().replace("ROOT", str(ROOT))
    for node, tau in enumerate(taus):
        text = text.replace(f"TAU{node}", str(tau))
    return text


def largest_gap(taus):
    """Largest neighbour step after 1 us, on a fine grid."""
    worst = 0
    for step in range(1500):
        t = step * 1e-9
        levels = [v * math.exp(-t / (tau * 1e-9)) for v, tau in zip(NODES, taus)]
        worst = max(worst, max(b - a for a, b in zip(levels, levels[1:])))
    return worst


def test_known_figures(ngspice):
    code, log, figures = ngspice(case((300, 290, 310, 300, 320)))
    assert code == 0, log
    assert figures["vout_start_v"] == pytest.approx(8.6, abs=0.01)
    assert figures["tau_v0_ns"] == pytest.approx(300, abs=2)
    assert figures["tau_v1_ns"] == pytest.approx(290, abs=2)
    assert figures["tau_v2_ns"] == pytest.approx(310, abs=2)
    assert figures["tau_vout_ns"] == pytest.approx(320, abs=2)
    assert figures["tau_spread_pct"] == pytest.approx(100 * 30 / 304, abs=1)
    assert figures["stage_gap_v"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("taus", [(300, 300, 100, 300, 300), (300, 300, 300, 100, 300)])
def test_fast_node_in_either_place(ngspice, taus):
    code, log, figures = ngspice(case(taus))
    assert figures["stage_gap_v"] == pytest.approx(largest_gap(taus), abs=0.02)
    assert figures["stage_gap_v"] > 2.5
    assert figures["tau_spread_pct"] == pytest.approx(100 * 200 / 260, abs=1)


def test_missing_node_fails(ngspice):
    code, log, figures = ngspice(case().replace("bv2 ", "* bv2 "))
    assert "stage_gap_v" not in figures
    assert figures["measure_failures"] >= 1


def test_node_that_never_falls_fails(ngspice):
    code, log, figures = ngspice(case().replace("3.5 * exp(-(time - 1u) / 300n)", "3.5"))
    assert "tau_v1_ns" not in figures
    assert "measure failed: a node did not fall to 1/e" in log


def test_short_simulation_fails(ngspice):
    code, log, figures = ngspice(case().replace("tran 1n $t_stop", "tran 1n 1.5u"))
    assert "stage_gap_v" not in figures
    assert "measure failed: simulation ended before the last window" in log
