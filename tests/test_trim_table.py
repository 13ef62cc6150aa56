# ============================================================================
# test_trim_table.py  trim tables read from signoff's trim runs
# ============================================================================

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
PAIR = os.path.join(CASES, "trim_pair")
SPREAD = os.path.join(CASES, "trim_spread")
GARBLED = os.path.join(CASES, "trim_garbled")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import trim_table  # noqa: E402

TT_FIRST = "tt_temp_27.0_vdd_4.5_sample_70001"
SS_HOT_FIRST = "ss_hot_temp_27.0_vdd_4.5_sample_70001"


def rows(text, corner):
    """The table's lines of one corner, split into words."""
    return [line.split() for line in text.splitlines() if line.split()[:1] == [corner] and line.split()[1].isdigit()]


def run(capsys, *args):
    code = trim_table.main(["trim_table.py", *args])
    out, err = capsys.readouterr()
    return code, out, err


def broken_pair(tmp_path, folder, name, source):
    """A copy of the pair's runs with one file of one run replaced, or removed when source is None."""
    runs = tmp_path / "trim"
    shutil.copytree(PAIR, runs)
    os.remove(runs / folder / name)
    if source:
        shutil.copy(os.path.join(GARBLED, source), runs / folder / name)
    return str(runs)


# ----------------------------------------------------------------------------
# Sample numbers
# ----------------------------------------------------------------------------
def test_sample_numbers():
    assert trim_table.samples_of(7, 2) == [70001, 70002]
    assert trim_table.samples_of(0, 20) == list(range(1, 21))
    assert trim_table.samples_of(100_007, 1) == [70001]


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def test_sample_prints_first_of_pair(capsys):
    code, out, _ = run(capsys, "sample", PAIR, "tt,ss_hot", "--seed", "7")
    assert code == 0
    assert "sample 70001" in out and "trim at 27 C, thresholds at 27 C" in out
    assert rows(out, "tt") == [
        ["tt", "1", "8", "1.3912", "1.4003", "-8.8", "+0.3"],
        ["tt", "2", "6", "1.4081", "1.3995", "+8.1", "-0.5"],
        ["tt", "3", "9", "1.3851", "1.4011", "-14.9", "+1.1"],
    ]
    assert rows(out, "ss_hot")[0] == ["ss_hot", "1", "10", "1.3823", "1.4016", "-17.7", "+1.6"]

    # the second sample of the pair is never printed
    for words in ("1.3701", "1.4299", "1.3688", "1.4302"):
        assert words not in out


def test_sample_keeps_corner_order(capsys):
    _, out, _ = run(capsys, "sample", PAIR, "ss_hot,tt", "--seed", "7")
    corners = [words[0] for words in (line.split() for line in out.splitlines())
               if words[:1] in (["tt"], ["ss_hot"]) and words[1].isdigit()]
    assert corners == ["ss_hot"] * 3 + ["tt"] * 3


def test_sample_notes_unsettled_reads(capsys):
    _, out, _ = run(capsys, "sample", PAIR, "tt,ss_hot", "--seed", "7")
    assert "ss_hot sample 70001: 2 comparator reads between levels" in out
    assert "tt sample 70001:" not in out


# ----------------------------------------------------------------------------
# Spread over samples
# ----------------------------------------------------------------------------
def test_spread_known_figures(capsys):
    code, out, _ = run(capsys, "spread", SPREAD, "tt,ff_cold", "--seed", "0", "--samples", "3")
    assert code == 0
    assert "3 mismatch samples (1 to 3, --seed 0)" in out
    tt = rows(out, "tt")
    assert tt[0] == ["tt", "1", "1.3800", "1.3900", "1.4000", "10.0", "1.3990", "1.4000", "1.4010", "1.0",
                     "7x1", "8x1", "9x1"]
    assert tt[1] == ["tt", "2", "1.3970", "1.3990", "1.4000", "1.7", "1.4000", "1.4010", "1.4030", "1.7",
                     "7x2", "8x1"]
    # least and greatest are not the first and last samples here
    assert tt[2] == ["tt", "3", "1.3700", "1.3900", "1.4100", "20.0", "1.3990", "1.4000", "1.4010", "1.0",
                     "4x1", "9x1", "11x1"]
    assert rows(out, "ff_cold")[1] == ["ff_cold", "2", "1.4080", "1.4100", "1.4140", "3.5",
                                       "1.4020", "1.4030", "1.4050", "1.7", "5x1", "6x2"]


def test_spread_fewer_samples_reads_only_those(capsys):
    code, out, _ = run(capsys, "spread", SPREAD, "tt", "--seed", "0", "--samples", "2")
    assert code == 0
    assert rows(out, "tt")[0][:6] == ["tt", "1", "1.3800", "1.3850", "1.3900", "7.1"]


def test_spread_missing_sample_fails(capsys):
    code, out, err = run(capsys, "spread", SPREAD, "tt", "--seed", "0", "--samples", "4")
    assert code == 1 and out == ""
    assert "no run of tt sample 4" in err


def test_spread_needs_two_samples(capsys):
    code, out, _ = run(capsys, "spread", SPREAD, "tt", "--seed", "0", "--samples", "1")
    assert code == 1 and out == ""


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------
def test_missing_folder_fails(capsys, tmp_path):
    code, out, _ = run(capsys, "sample", str(tmp_path / "absent"), "tt", "--seed", "7")
    assert code == 1 and out == ""


def test_missing_corner_fails(capsys):
    code, out, err = run(capsys, "sample", PAIR, "tt,ff_hot", "--seed", "7")
    assert code == 1 and out == ""
    assert "ff_hot sample 70001" in err


def test_other_draw_fails(capsys):
    # seed 8 draws 80001, which the pair of seed 7 does not hold
    code, out, _ = run(capsys, "sample", PAIR, "tt", "--seed", "8")
    assert code == 1 and out == ""


def test_missing_first_sample_fails(capsys, tmp_path):
    runs = tmp_path / "trim"
    shutil.copytree(PAIR, runs)
    shutil.rmtree(runs / TT_FIRST)
    code, out, _ = run(capsys, "sample", str(runs), "tt", "--seed", "7")
    assert code == 1 and out == ""


def test_missing_output_fails(capsys, tmp_path):
    runs = broken_pair(tmp_path, TT_FIRST, "command.log", None)
    code, out, err = run(capsys, "sample", runs, "tt,ss_hot", "--seed", "7")
    assert code == 1 and out == ""
    assert "command.log" in err


def test_missing_header_fails(capsys, tmp_path):
    runs = broken_pair(tmp_path, SS_HOT_FIRST, "header.spice", None)
    code, out, _ = run(capsys, "sample", runs, "tt", "--seed", "7")
    assert code == 1 and out == ""


@pytest.mark.parametrize("source", ["failed_run.log", "missing_after.log", "nan.log", "code_range.log",
                                    "truncated.log", "empty.log", "traceback.log", "extra_after.log"])
def test_garbled_output_fails(capsys, tmp_path, source):
    runs = broken_pair(tmp_path, SS_HOT_FIRST, "command.log", source)
    code, out, err = run(capsys, "sample", runs, "tt,ss_hot", "--seed", "7")
    assert code == 1 and out == ""
    assert err.startswith("trim_table.py: ")


def test_garbled_output_of_unprinted_sample_is_not_read(capsys, tmp_path):
    runs = broken_pair(tmp_path, "tt_temp_27.0_vdd_4.5_sample_70002", "command.log", "failed_run.log")
    code, _, _ = run(capsys, "sample", runs, "tt,ss_hot", "--seed", "7")
    assert code == 0


@pytest.mark.parametrize("source", ["header_plain.spice", "header_seed.spice"])
def test_garbled_header_fails(capsys, tmp_path, source):
    runs = broken_pair(tmp_path, TT_FIRST, "header.spice", source)
    code, out, _ = run(capsys, "sample", runs, "tt,ss_hot", "--seed", "7")
    assert code == 1 and out == ""


def test_mixed_temperatures_fail(capsys, tmp_path):
    runs = broken_pair(tmp_path, SS_HOT_FIRST, "header.spice", "header_hot.spice")
    code, out, err = run(capsys, "sample", runs, "tt,ss_hot", "--seed", "7")
    assert code == 1 and out == ""
    assert "100 C" in err


def test_two_runs_of_one_sample_fail(capsys, tmp_path):
    runs = tmp_path / "trim"
    shutil.copytree(PAIR, runs)
    shutil.copytree(runs / TT_FIRST, runs / "tt_copy")
    code, out, _ = run(capsys, "sample", str(runs), "tt", "--seed", "7")
    assert code == 1 and out == ""
