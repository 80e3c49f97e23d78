# ----------------------------------------------------------------------------
# test_phases_measure.py  figures of the phases bench
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

HALF = 5.0
PHASE = 1.8
SWING = 1.6


def pwl(start_high, top, edges):
    """PWL text in ns from a start level and (mid, duration, rising) edges."""
    points = [(0.0, top if start_high else 0.0)]
    for mid, duration, rising in edges:
        before, after = (0.0, top) if rising else (top, 0.0)
        points += [(mid - duration / 2, before), (mid + duration / 2, after)]
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def case(dead=None, delay1=0.6, delay2=0.65, rise=0.5, fall=0.3, skip=(), stop="100n"):
    """Clock edge k starts 1 ns into half period k from 20 ns; even k is a rise.

    At a clock rise phase2 falls and phase1 rises dead[k] later, and the other
    way round at a clock fall. Each drive follows its phase after its chain
    delay with a linear edge of the given duration.
    """
    dead = dead or {}
    delays = {1: delay1, 2: delay2}
    phases = {1: [], 2: []}
    drives = {1: [], 2: []}
    for k in range(-2, 16):
        start = 20 + HALF * k + 1.0
        falling, rising = (2, 1) if k % 2 == 0 else (1, 2)
        if (falling, k) not in skip:
            phases[falling].append((start, 0.04, False))
            drives[falling].append((start + delays[falling], fall, False))
        later = start + dead.get(k, 0.08)
        if (rising, k) not in skip:
            phases[rising].append((later, 0.04, True))
            drives[rising].append((later + delays[rising], rise, True))
    return load_case("phases_known.sp", {
        "PHASE1": pwl(False, PHASE, phases[1]), "PHASE2": pwl(True, PHASE, phases[2]),
        "DRIVE1": pwl(False, SWING, drives[1]), "DRIVE2": pwl(True, SWING, drives[2]),
        "STOP": stop,
    })


FIGURES = ("crossing_fraction", "crossing_lowest", "dead_time_ps", "overlap_count", "skew_ps",
           "rise_ns", "fall_ns")


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["crossing_fraction"] == pytest.approx(0.4625, abs=0.002)
    assert figures["crossing_lowest"] == pytest.approx(0.3375, abs=0.002)
    assert figures["dead_time_ps"] == pytest.approx(80, abs=1)
    assert figures["overlap_count"] == 0
    assert figures["skew_ps"] == pytest.approx(50, abs=1)
    assert figures["rise_ns"] == pytest.approx(0.4, abs=0.002)
    assert figures["fall_ns"] == pytest.approx(0.24, abs=0.002)


def test_slower_chain_in_either_order(ngspice):
    # chain 1 now the slower: the crossing moves to the clock fall, same value
    code, log, figures = ngspice(case(delay1=0.65, delay2=0.6))
    assert figures["skew_ps"] == pytest.approx(50, abs=1)
    assert figures["crossing_fraction"] == pytest.approx(0.4625, abs=0.002)


@pytest.mark.parametrize("edge", [2, 10])
def test_worst_edge_early_or_late(ngspice, edge):
    # one clock rise with 20 ps of dead time crosses at 0.5375 and overlaps
    code, log, figures = ngspice(case(dead={edge: 0.02}))
    assert figures["dead_time_ps"] == pytest.approx(20, abs=1)
    assert figures["crossing_fraction"] == pytest.approx(0.5375, abs=0.002)
    assert figures["overlap_count"] == 1


@pytest.mark.parametrize("edge", [3, 9])
def test_lowest_edge_early_or_late(ngspice, edge):
    # one clock fall with 200 ps of dead time crosses at 0.5 - 0.25 / 0.8
    code, log, figures = ngspice(case(dead={edge: 0.2}))
    assert figures["crossing_lowest"] == pytest.approx(0.1875, abs=0.002)
    assert figures["crossing_fraction"] == pytest.approx(0.4625, abs=0.002)
    assert figures["dead_time_ps"] == pytest.approx(80, abs=1)


@pytest.mark.parametrize("edge", [3, 9])
def test_short_dead_time_at_a_clock_fall(ngspice, edge):
    code, log, figures = ngspice(case(dead={edge: 0.03}))
    assert figures["dead_time_ps"] == pytest.approx(30, abs=1)
    assert figures["crossing_fraction"] == pytest.approx(0.4625, abs=0.002)
    assert figures["overlap_count"] == 0


def test_swapped_edge_times(ngspice):
    # a slow fall and a fast rise must not be reported the other way round
    code, log, figures = ngspice(case(rise=0.3, fall=0.5))
    assert figures["rise_ns"] == pytest.approx(0.24, abs=0.002)
    assert figures["fall_ns"] == pytest.approx(0.4, abs=0.002)


def test_missing_drive_fails(ngspice):
    text = case().replace("vdrive2 drive2 0", "vdrive2 drive_none 0")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert figures["measure_failures"] >= 1


def test_stuck_drive_fails(ngspice):
    text = case().replace("vdrive1 drive1 0 pwl(", "vdrive1 drive1 0 0\nvunused unused 0 pwl(")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert "measure failed" in log


def test_missing_edges_fail(ngspice):
    # phase1 and drive1 stay high through the clock fall at edge 7
    code, log, figures = ngspice(case(skip={(1, 7), (1, 8)}))
    assert not set(FIGURES) & set(figures)
    assert "measure failed: edge" in log


def test_short_run_fails(ngspice):
    code, log, figures = ngspice(case(stop="60n"))
    assert not set(FIGURES) & set(figures)
    assert "measure failed: simulation ended before the last window" in log


def test_window_of_one_edge_fails(ngspice):
    text = case().replace("set t_to   = 80n", "set t_to   = 24n")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert "measure failed: window holds fewer than two edges" in log
