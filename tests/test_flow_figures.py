# ============================================================================
# test_flow_figures.py  known-answer tests of the flow figures script
# ============================================================================

import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
CASES = os.path.join(HERE, "cases")
STAGE = os.path.join("sky130hd", "gl_ctrl", "base")
ROUTE = os.path.join("logs", STAGE, "5_2_route.json")
SLACK = os.path.join("reports", STAGE, "6_corner_slack.rpt")
FINAL = os.path.join("logs", STAGE, "6_report.json")


def work_folder(root):
    """An ORFS work folder holding the three case reports."""
    for case, name in (("flow_route.json", ROUTE), ("flow_corner_slack.rpt", SLACK),
                       ("flow_report.json", FINAL)):
        os.makedirs(os.path.dirname(root / name), exist_ok=True)
        shutil.copy(os.path.join(CASES, case), root / name)
    return root


def run(work):
    result = subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result, figures


def edit_json(path, **changes):
    data = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    path.write_text(json.dumps(data))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_reports(tmp_path):
    result, figures = run(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {
        "route_drc_count": 2,
        "setup_slack_slow_ns": 0.8125,
        "hold_slack_slow_ns": 1.2031,
        "setup_slack_fast_ns": 3.5,
        "hold_slack_fast_ns": 0.1406,
    }


def test_negative_slack_kept(tmp_path):
    work = work_folder(tmp_path)
    report = work / SLACK
    report.write_text(report.read_text().replace("setup_slack_slow_ns = 0.8125",
                                                 "setup_slack_slow_ns = -6.9490"))
    edit_json(work / FINAL, finish__timing__setup__ws=-6.94899)
    result, figures = run(work)
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_slow_ns"] == -6.949
    assert figures["setup_slack_fast_ns"] == 3.5


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [ROUTE, SLACK, FINAL])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    os.remove(work / name)
    result, figures = run(work)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("line", ["setup_slack_slow_ns = 0.8125", "hold_slack_fast_ns = 0.1406"])
def test_missing_section_fails(tmp_path, line):
    work = work_folder(tmp_path)
    report = work / SLACK
    report.write_text(report.read_text().replace(line + "\n", ""))
    result, figures = run(work)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("old,new", [
    ("hold_slack_fast_ns = 0.1406", "hold_slack_fast_ns = nan"),
    ("hold_slack_fast_ns = 0.1406", "hold_slack_fast_ns = 1000000000000000019884624838656.0000"),
    ("hold_slack_fast_ns = 0.1406", "hold_slack_fast_ns = 0.1406\nhold_slack_fast_ns = 0.2000"),
    ("hold_slack_fast_ns = 0.1406", "hold_slack_typical_ns = 0.1406"),
    ("hold_slack_fast_ns = 0.1406", "hold_slack_fast_ns = 0.1406\nworst slack max 0.81"),
])
def test_garbled_slack_fails(tmp_path, old, new):
    work = work_folder(tmp_path)
    report = work / SLACK
    report.write_text(report.read_text().replace(old, new))
    result, figures = run(work)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("changes", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": "N/A"},
])
def test_garbled_route_fails(tmp_path, changes):
    work = work_folder(tmp_path)
    edit_json(work / ROUTE, **changes)
    result, figures = run(work)
    assert result.returncode != 0
    assert figures == {}


def test_route_takes_the_last_iteration(tmp_path):
    work = work_folder(tmp_path)
    edit_json(work / ROUTE, detailedroute__route__drc_errors=0)
    result, figures = run(work)
    assert result.returncode == 0, result.stderr
    assert figures["route_drc_count"] == 0


@pytest.mark.parametrize("changes", [
    {"finish__timing__hold__ws": None},
    {"finish__timing__setup__ws": 1.625},
    {"finish__timing__hold__ws": 1.2031},
])
def test_final_report_disagreement_fails(tmp_path, changes):
    # 1.625 is twice the slow setup slack; 1.2031 is the slow corner's hold,
    # where the fast corner's is the worst.
    work = work_folder(tmp_path)
    edit_json(work / FINAL, **changes)
    result, figures = run(work)
    assert result.returncode != 0
    assert figures == {}
