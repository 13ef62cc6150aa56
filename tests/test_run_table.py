# ============================================================================
# test_run_table.py   run times read from a sign-off output folder
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import run_table  # noqa: E402


def make_run(folder, start, stop):
    os.makedirs(folder)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_minutes_and_samples(tmp_path):
    make_run(tmp_path / "spec" / "load1" / "tt", 1000.0, 1000.0 + 19 * 60)
    make_run(tmp_path / "spec" / "trim" / "tt_sample_1", 0.0, 30.0)
    make_run(tmp_path / "spec" / "trim" / "tt_sample_2", 0.0, 90.0)
    rows = run_table.table(str(tmp_path))
    assert ("load1", "tt", 1, pytest.approx(19.0), pytest.approx(19.0)) == rows[0]
    assert rows[1][:3] == ("trim", "tt", 2)
    assert rows[1][3] == pytest.approx(1.5)
    assert rows[1][4] == pytest.approx(2.0)


def test_missing_folder_fails(tmp_path):
    assert run_table.main(["run_table.py", str(tmp_path / "absent")]) == 1


def test_run_without_times_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "load1" / "tt")
    assert run_table.main(["run_table.py", str(tmp_path)]) == 1
