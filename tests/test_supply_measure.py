# ----------------------------------------------------------------------------
# test_supply_measure.py  figures of the driver-supply bench
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

FIGURES = ("vdrive_v", "drop_pct", "vdrive_ripple_mv", "first_segment_ma")


def case(header="0.9m", stop="700n"):
    return load_case("supply_known.sp", {"HEADER": header, "STOP": stop})


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["vdrive_v"] == pytest.approx(1.5, abs=0.002)
    assert figures["drop_pct"] == pytest.approx(100 * 0.3 / 1.8, abs=0.1)
    assert figures["vdrive_ripple_mv"] == pytest.approx(100, abs=1)
    assert figures["first_segment_ma"] == pytest.approx(0.9, abs=0.005)


def test_current_into_the_block_is_positive(ngspice):
    # a header that returns current to vdd is no measurement of a segment
    code, log, figures = ngspice(case(header="-0.9m"))
    assert not set(FIGURES) & set(figures)
    assert "measure failed: first_segment_ma" in log


def test_missing_rail_fails(ngspice):
    code, log, figures = ngspice(case().replace("vtri   vdrive", "vtri   vnone"))
    assert not set(FIGURES) & set(figures)
    assert figures["measure_failures"] >= 1


def test_short_run_fails(ngspice):
    code, log, figures = ngspice(case(stop="500n"))
    assert not set(FIGURES) & set(figures)
    assert "measure failed: simulation ended before the last window" in log


def test_windows_out_of_order_fail(ngspice):
    text = case().replace("set t_first_to   = 100n", "set t_first_to   = 650n")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert "measure failed: window times out of order" in log
