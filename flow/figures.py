#!/usr/bin/env python3
# ============================================================================
# figures.py          routing and slack figures of the controller flow
# ============================================================================
"""Print the flow's routing violations and each corner's worst slack.

Reads an ORFS work folder (WORK_HOME) and prints ``name = number`` lines:
the DRC count after detailed routing, and setup and hold worst slack in ns
at the slow and the fast corner from the final report.  Anything missing
or unreadable exits non-zero and prints no figure.
"""

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "gl_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A corner with no constrained path reports OpenSTA's infinity (1e30).
LARGEST_SLACK_NS = 1000.0

# The final metric rounds to 1 ps; the corner report keeps 0.1 ps.
AGREEMENT_NS = 0.002

SLACK_LINE = re.compile(r"(setup|hold)_slack_([a-z]+)_ns = (-?\d+\.\d+)")


class FigureError(Exception):
    """A report that cannot give the figure asked for."""


def stage_file(work, kind, name):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT / name


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None


def route_violations(path):
    """DRC count that detailed routing left, from its metrics."""
    metrics = read_json(path)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {key} is {count!r}, not a count")
    return count


def corner_slack(path):
    """Worst setup and hold slack of each corner, in ns."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    slack = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unparsed line {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FigureError(f"{path}:{number}: unknown corner {corner}")
        if (check, corner) in slack:
            raise FigureError(f"{path}:{number}: {check} at {corner} given twice")
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{path}:{number}: {check} at {corner} has no constrained path")
        slack[check, corner] = value
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FigureError(f"{path}: no {check} slack at {corner}")
    return slack


def check_final_metrics(path, slack):
    """The corners' worst slack must be the final report's worst slack."""
    metrics = read_json(path)
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FigureError(f"{path}: no {key}")
        try:
            final = float(metrics[key])
        except (TypeError, ValueError):
            raise FigureError(f"{path}: {key} is {metrics[key]!r}") from None
        worst = min(slack[check, corner] for corner in CORNERS)
        if not abs(final - worst) <= AGREEMENT_NS:
            raise FigureError(f"{path}: {key} {final} but the corners' worst is {worst}")


def figures(work):
    violations = route_violations(stage_file(work, "logs", "5_2_route.json"))
    slack = corner_slack(stage_file(work, "reports", "6_corner_slack.rpt"))
    check_final_metrics(stage_file(work, "logs", "6_report.json"), slack)
    lines = [f"route_drc_count = {violations}"]
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slack[check, corner]:.4f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
