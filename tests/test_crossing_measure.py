# ----------------------------------------------------------------------------
# test_crossing_measure.py  drive crossing level of the whole-pump bench
# ----------------------------------------------------------------------------

import pytest

from conftest import load_case

HALF = 5.0
SWING = 1.6
RISE = 0.5
FALL = 0.3
FIGURES = ("drive_crossing_fraction", "drive_crossing_lowest", "drive_crossings")


def level(delay):
    """Crossing level, as a fraction of the swing, of a rise that starts
    delay ns after the fall begins."""
    start = (1 + delay / RISE) / (1 / FALL + 1 / RISE)
    return (start - delay) / RISE


def pwl(start_high, edges):
    points = [(0.0, SWING if start_high else 0.0)]
    for begin, duration, rising in edges:
        before, after = (0.0, SWING) if rising else (SWING, 0.0)
        points += [(begin, before), (begin + duration, after)]
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def case(delays=None, stop="100n", swing=True):
    """Half period k starts at 1 ns + 5 ns k; drive2 falls at even k, drive1
    at odd k, and the other drive rises delays[k] ns after that fall begins."""
    delays = delays or {}
    drives = {1: [], 2: []}
    for k in range(20):
        begin = 1.0 + HALF * k
        falling, rising = (2, 1) if k % 2 == 0 else (1, 2)
        drives[falling].append((begin, FALL, False))
        drives[rising].append((begin + delays.get(k, 0.0), RISE, True))
    text = load_case("crossing_known.sp", {
        "DRIVE1": pwl(False, drives[1]), "DRIVE2": pwl(True, drives[2]), "STOP": stop})
    if not swing:
        text = text.replace("vdrive1 drive1 0 pwl(", "vdrive1 drive1 0 0.8\nvunused unused 0 pwl(")
    return text


def test_known_level():
    assert level(0.0) == pytest.approx(0.375)
    assert level(-0.1) == pytest.approx(0.5)
    assert level(0.1) == pytest.approx(0.25)


def test_known_figures(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["drive_crossing_fraction"] == pytest.approx(0.375, abs=0.002)
    assert figures["drive_crossing_lowest"] == pytest.approx(0.375, abs=0.002)
    # crossings at 21.19 ns and every 5 ns after it, up to 76.19 ns
    assert figures["drive_crossings"] == 12


@pytest.mark.parametrize("high, low", [(5, 12), (12, 5)])
def test_extremes_early_or_late(ngspice, high, low):
    code, log, figures = ngspice(case({high: -0.1, low: 0.1}))
    assert figures["drive_crossing_fraction"] == pytest.approx(0.5, abs=0.002)
    assert figures["drive_crossing_lowest"] == pytest.approx(0.25, abs=0.002)


def test_edges_outside_the_window_are_ignored(ngspice):
    # half periods 1 and 17 cross at 6 ns and 86 ns, outside 20 to 80 ns
    code, log, figures = ngspice(case({1: -0.1, 17: 0.1}))
    assert figures["drive_crossing_fraction"] == pytest.approx(0.375, abs=0.002)
    assert figures["drive_crossing_lowest"] == pytest.approx(0.375, abs=0.002)


def test_missing_net_fails(ngspice):
    code, log, figures = ngspice(case().replace("vdrive2 drive2 0", "vdrive2 drive_none 0"))
    assert not set(FIGURES) & set(figures)
    assert figures["crossing_measure_failures"] >= 1


def test_stuck_drive_fails(ngspice):
    code, log, figures = ngspice(case(swing=False))
    assert not set(FIGURES) & set(figures)
    assert "measure failed" in log


def test_short_run_fails(ngspice):
    code, log, figures = ngspice(case(stop="60n"))
    assert not set(FIGURES) & set(figures)
    assert "measure failed: simulation ended before the end of the crossing window" in log


def test_window_out_of_order_fails(ngspice):
    text = case().replace("set t_crossing_to   = 80n", "set t_crossing_to   = 10n")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert "measure failed: crossing window times out of order" in log


def test_window_of_one_crossing_fails(ngspice):
    text = case().replace("set t_crossing_to   = 80n", "set t_crossing_to   = 24n")
    code, log, figures = ngspice(text)
    assert not set(FIGURES) & set(figures)
    assert "measure failed: fewer than two drive crossings in the window" in log


def test_unset_window_fails(ngspice):
    code, log, figures = ngspice(case().replace("set t_crossing_from = 20n\n", ""))
    assert not set(FIGURES) & set(figures)
