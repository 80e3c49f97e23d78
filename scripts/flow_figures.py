#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py  violations and slack of the routed control logic
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

ROUTE_METRICS = "logs/{platform}/{design}/{variant}/5_2_route.json"
SLACK_REPORT = "reports/{platform}/{design}/{variant}/6_corner_slack.rpt"
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
SLACK_HEADER = ["corner", "setup_ns", "hold_ns"]
UNTIMED_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------- routing ---

def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(path):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics")
    return count(metrics, DRC_KEY, path) + count(metrics, ANTENNA_KEY, path)


# ------------------------------------------------------------------ slack ---

def number(word, path, line_number):
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"{path}:{line_number}: {word!r} is not a number") from None
    # OpenSTA reports 1e30 where a corner times no path at all.
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FigureError(f"{path}:{line_number}: slack {word} means no path was timed")
    return value


def corner_slack(path, corners):
    """Setup and hold slack of each corner, as {corner: (setup, hold)}."""
    lines = [(line_number, line.split()) for line_number, line
             in enumerate(read_text(path).splitlines(), start=1) if line.strip()]
    if not lines or lines[0][1] != SLACK_HEADER:
        raise FigureError(f"{path}: the first line is not '{' '.join(SLACK_HEADER)}'")

    slack = {}
    for line_number, words in lines[1:]:
        if len(words) != 3:
            raise FigureError(f"{path}:{line_number}: expected a corner and two slacks")
        corner = words[0]
        if corner in slack:
            raise FigureError(f"{path}:{line_number}: corner {corner} is listed twice")
        slack[corner] = (number(words[1], path, line_number),
                         number(words[2], path, line_number))

    missing = [corner for corner in corners if corner not in slack]
    if missing:
        raise FigureError(f"{path}: no slack for corner {', '.join(missing)}")
    return {corner: slack[corner] for corner in corners}


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a finished flow run.")
    parser.add_argument("work", nargs="?", default="build/flow", help="WORK_HOME of the flow")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="pump_control")
    parser.add_argument("--variant", default="base")
    parser.add_argument("--corners", default="slow,fast")
    parser.add_argument("--route-metrics", help="metrics of the detailed route (default: under work)")
    parser.add_argument("--slack-report", help="per-corner slack report (default: under work)")
    args = parser.parse_args(argv)

    names = {"platform": args.platform, "design": args.design, "variant": args.variant}
    route_path = args.route_metrics or Path(args.work) / ROUTE_METRICS.format(**names)
    slack_path = args.slack_report or Path(args.work) / SLACK_REPORT.format(**names)
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        if not corners:
            raise FigureError("no corner given")
        violations = route_violations(route_path)
        slack = corner_slack(slack_path, corners)
    except FigureError as error:
        sys.exit(f"flow_figures: error: {error}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
