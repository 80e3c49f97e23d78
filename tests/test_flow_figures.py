# ----------------------------------------------------------------------------
# test_flow_figures.py  tests of the reader of the flow's reports
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "scripts/flow_figures.py"
RUN_FOLDER = "sky130hd/pump_control/base"


def run_reader(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def read_cases(route, slack):
    return run_reader("--route-metrics", CASES / route, "--slack-report", CASES / slack)


def work_folder(tmp_path, route="flow_route_clean.json", slack="flow_slack.rpt"):
    (tmp_path / "logs" / RUN_FOLDER).mkdir(parents=True)
    (tmp_path / "reports" / RUN_FOLDER).mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, tmp_path / "logs" / RUN_FOLDER / "5_2_route.json")
    if slack:
        shutil.copy(CASES / slack, tmp_path / "reports" / RUN_FOLDER / "6_corner_slack.rpt")
    return tmp_path


# ------------------------------------------------------------- known answer ---

def test_known_answer():
    status, figures, _ = read_cases("flow_route.json", "flow_slack.rpt")
    assert status == 0
    assert figures == {"violations": 5, "setup_slack_ns": 3.8731, "hold_slack_ns": 0.1442}


def test_clean_route():
    status, figures, _ = read_cases("flow_route_clean.json", "flow_slack.rpt")
    assert status == 0
    assert figures["violations"] == 0


def test_work_folder(tmp_path):
    status, figures, _ = run_reader(work_folder(tmp_path))
    assert status == 0
    assert figures == {"violations": 0, "setup_slack_ns": 3.8731, "hold_slack_ns": 0.1442}


# ---------------------------------------------------------------- the worst ---

def test_worst_corner_in_either_order():
    # the worst setup and the worst hold sit at opposite corners, both ways round
    _, first, _ = read_cases("flow_route_clean.json", "flow_slack.rpt")
    _, swapped, _ = read_cases("flow_route_clean.json", "flow_slack_swapped.rpt")
    assert first["setup_slack_ns"] == swapped["setup_slack_ns"] == 3.8731
    assert first["hold_slack_ns"] == swapped["hold_slack_ns"] == 0.1442


def test_negative_slack_keeps_its_sign():
    status, figures, _ = read_cases("flow_route_clean.json", "flow_slack_negative.rpt")
    assert status == 0
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.04


# --------------------------------------------------- missing or garbled input ---

@pytest.mark.parametrize("route, slack", [
    ("flow_route_garbled.json", "flow_slack.rpt"),
    ("flow_route_no_antenna.json", "flow_slack.rpt"),
    ("flow_slack.rpt", "flow_slack.rpt"),
    ("flow_route_clean.json", "flow_slack_garbled.rpt"),
    ("flow_route_clean.json", "flow_slack_short.rpt"),
    ("flow_route_clean.json", "flow_slack_one_corner.rpt"),
    ("flow_route_clean.json", "flow_slack_untimed.rpt"),
    ("flow_route_clean.json", "flow_route_clean.json"),
])
def test_bad_input_fails(route, slack):
    status, figures, error = read_cases(route, slack)
    assert status != 0
    assert figures == {}
    assert "flow_figures: error:" in error


@pytest.mark.parametrize("route, slack", [
    (None, "flow_slack.rpt"),
    ("flow_route_clean.json", None),
])
def test_missing_report_fails(tmp_path, route, slack):
    status, figures, error = run_reader(work_folder(tmp_path, route, slack))
    assert status != 0
    assert figures == {}
    assert "cannot read" in error


def test_empty_work_folder_fails(tmp_path):
    status, figures, _ = run_reader(tmp_path)
    assert status != 0
    assert figures == {}
