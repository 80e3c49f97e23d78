# ----------------------------------------------------------------------------
# test_flip_flops_measure.py  logic check of the surveyed flip-flops
# ----------------------------------------------------------------------------

from conftest import load_case

PATTERN = "0 1 1 0"


def case(flops="good late stuck", inverted="good", stop=80, levels=PATTERN):
    return load_case("flip_flops_known.sp", {"FLOPS": flops, "INVERTED": inverted,
                                             "STOP": stop, "LEVELS": levels})


def test_levels_counted_against_the_pattern(ngspice):
    code, log, figures = ngspice(case())
    assert code == 0, log
    assert figures["q_errors_xgood"] == 0
    assert figures["q_errors_xlate"] == 1
    assert figures["q_errors_xstuck"] == 2
    assert figures["qn_errors_xgood"] == 0


def test_inverted_output_read_as_inverted(ngspice):
    code, log, figures = ngspice(case(flops="good", inverted="good same"))
    assert code == 0, log
    assert figures["qn_errors_xgood"] == 0
    assert figures["qn_errors_xsame"] == 4


def test_missing_output_prints_no_figure(ngspice):
    code, log, figures = ngspice(case(flops="good absent"))
    assert figures["q_errors_xgood"] == 0
    assert "q_errors_xabsent" not in figures
    assert "measure failed: q_absent unread at 4 times" in log


def test_swapped_pattern_counts_every_check(ngspice):
    code, log, figures = ngspice(case(flops="good", inverted="good", levels="1 0 0 1"))
    assert code == 0, log
    assert figures["q_errors_xgood"] == 4
    assert figures["qn_errors_xgood"] == 4


def test_short_run_prints_no_figure(ngspice):
    code, log, figures = ngspice(case(stop=60))
    assert "q_errors_xgood" not in figures
    assert "measure failed: q_good unread at 1 times" in log


def test_pattern_of_other_length_prints_no_figure(ngspice):
    code, log, figures = ngspice(case(levels="0 1 1"))
    assert not any(name.startswith(("q_errors", "qn_errors")) for name in figures)
    assert "measure failed: check_at and check_level differ in length" in log
