# ============================================================================
# test_posts.py       known-answer tests of the block post scripts
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, BENCHES)

import trim  # noqa: E402


def run_post(script, case, name, folder):
    """Runs a post script on one case copied into a run folder."""
    if case is not None:
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(BENCHES, script)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result, figures


# ----------------------------------------------------------------------------
# dr3_shift_post
# ----------------------------------------------------------------------------

def test_dr3_counts_planted_mismatches(tmp_path):
    # read before each rising edge: the miss from the falling edge on counts,
    # the two late but settled CMP2 levels do not (a read at the falling edge
    # would give 4)
    result, figures = run_post("dr3_shift_post.py", "dr3_three_misses.dat", "dr3.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dr3_mismatches"] == 3
    assert figures["dr3_samples"] == 82
    # evaluations 2 to 83 (rising edges 35 to 845 ns), below in every other run of three
    assert figures["dr3_trips"] == 42


@pytest.mark.parametrize("case", [None, "garbled_nan.dat", "garbled_empty.dat", "load1_sine.dat"])
def test_dr3_fails_on_bad_input(tmp_path, case):
    result, figures = run_post("dr3_shift_post.py", case, "dr3.dat", tmp_path)
    assert result.returncode != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# dr4_ramp_post: the worst ramp, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case,worst,error", [("dr4_worst_a.dat", "a", 10.06), ("dr4_worst_c.dat", "c", 9.16)])
def test_dr4_takes_the_worst_ramp(tmp_path, case, worst, error):
    # Samples of the fast ramps lie 7 mV apart.  With a 12 mV delay the first
    # sample past it is 17 mV past 1.40 V (a, falling from 1.46 V) or 16 mV
    # (c, rising from 1.36 V); one sample of travel less gives 10 and 9 mV,
    # plus the 0.05 mV by which the slow ramp's threshold lies below 1.40 V
    # and the 0.035 mV of travel in the 50 ps before an edge.
    result, figures = run_post("dr4_ramp_post.py", case, "dr4.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dr4_err_mv"] == pytest.approx(error, abs=0.05)
    assert figures[f"dr4_{worst}_err_mv"] == figures["dr4_err_mv"]
    assert figures["dr4_b_err_mv"] == pytest.approx(0.95, abs=0.05)
    assert figures["dr4_dc_threshold_v"] == pytest.approx(1.40, abs=3e-4)
    assert figures["dr4_ratio_threshold_v"] == pytest.approx(1.40, abs=1e-6)


def test_dr4_judges_against_the_measured_threshold(tmp_path):
    # Every decision trips at 1.403 V: a static offset of 3 mV, found by the
    # slow ramp, moves no ramp beyond its sample of travel.
    result, figures = run_post("dr4_ramp_post.py", "dr4_offset.dat", "dr4.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dr4_dc_threshold_v"] == pytest.approx(1.403, abs=3e-4)
    assert figures["dr4_offset_mv"] == pytest.approx(3.0, abs=0.3)
    assert figures["dr4_err_mv"] < 0.2


def test_dr4_counts_an_early_trip_in_full(tmp_path):
    # a trips 6 mV early: its first sample past 1.406 V lies at 1.404 V, 4 mV
    # above the threshold, and an early trip counts without a sample's margin
    result, figures = run_post("dr4_ramp_post.py", "dr4_early_a.dat", "dr4.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dr4_a_err_mv"] == pytest.approx(3.94, abs=0.05)
    assert figures["dr4_err_mv"] == figures["dr4_a_err_mv"]


@pytest.mark.parametrize("case", [None, "garbled_truncated.dat", "dr3_three_misses.dat"])
def test_dr4_fails_on_bad_input(tmp_path, case):
    result, figures = run_post("dr4_ramp_post.py", case, "dr4.dat", tmp_path)
    assert result.returncode != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# trim: the code search and the threshold bisection, on a model comparator
# ----------------------------------------------------------------------------

class ModelBench:
    """Rail k trips while its layer is below base[k] + 4 mV per code."""

    def __init__(self, base):
        self.base = base
        self.count = 0

    def decide(self, layers, codes, temp, largest_step=''):
        self.count += 1
        return [layer < base + trim.LSB * code
                for layer, base, code in zip(layers, self.base, codes)]


@pytest.mark.parametrize("base", [[1.3702, 1.3551, 1.3855], [1.3855, 1.3551, 1.3702]])
def test_trim_search_picks_the_centred_code(base):
    bench = ModelBench(base)
    codes = trim.search_codes(bench)
    assert bench.count == 4
    for rail, code in enumerate(codes):
        threshold = base[rail] + trim.LSB * code
        assert abs(threshold - trim.TARGET) <= trim.LSB / 2 + 1e-9


def test_trim_bisection_finds_each_threshold():
    bench = ModelBench([1.3702, 1.3980, 1.4251])
    found = trim.thresholds(bench, [7, 0, 1], 27.0)
    for value, expected in zip(found, [1.3982, 1.3980, 1.4291]):
        assert value == pytest.approx(expected, abs=trim.RESOLUTION)


def test_trim_bisection_narrow_window_then_wide():
    # every threshold inside the narrow window: its two end checks and 8 halvings
    inside = ModelBench([1.3702, 1.3980, 1.3851])
    found = trim.thresholds(inside, [7, 0, 1], 27.0)
    assert inside.count == 2 + 8
    for value, expected in zip(found, [1.3982, 1.3980, 1.3891]):
        assert value == pytest.approx(expected, abs=trim.RESOLUTION)
    # one rail outside it: the wide window's end checks and 10 halvings follow
    outside = ModelBench([1.3702, 1.3980, 1.4251])
    trim.thresholds(outside, [7, 0, 1], 27.0)
    assert outside.count == 2 + 2 + 10


def test_trim_fails_when_a_rail_never_trips():
    with pytest.raises(RuntimeError):
        trim.thresholds(ModelBench([1.20, 1.40, 1.40]), [0, 7, 7], 27.0)


# ----------------------------------------------------------------------------
# unit_chain_post: shifter errors, the worst delay and skew in both orders
# ----------------------------------------------------------------------------

def run_chain(tmp_path, nominal, low="chain_low.dat"):
    for case, name in ((nominal, "unit_chain_nom.dat"), (low, "unit_chain_low.dat")):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(tmp_path, name))
    return run_post("unit_chain_post.py", None, None, tmp_path)


@pytest.mark.parametrize("case,delay,skew,ratio", [
    ("chain_nom_p_slow.dat", 0.30, 0.10, 8.0),
    ("chain_nom_q_slow.dat", 0.35, 0.12, 6.667),
])
def test_chain_takes_the_worst_edge(tmp_path, case, delay, skew, ratio):
    result, figures = run_chain(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert figures["ls_errors"] == 0
    assert figures["ls_errors_low"] == 0
    assert figures["ls_delay_ns"] == pytest.approx(delay, abs=0.002)
    assert figures["ls_skew_ns"] == pytest.approx(skew, abs=0.002)
    assert figures["dead_min_ns"] == pytest.approx(0.8, abs=0.002)
    assert figures["dead_skew_ratio"] == pytest.approx(ratio, rel=0.02)
    assert figures["hb_overlap_ns"] == 0


def test_chain_counts_a_missed_edge_and_the_fall_after_it(tmp_path):
    result, figures = run_chain(tmp_path, "chain_nom_missed.dat")
    assert result.returncode == 0, result.stderr
    assert figures["ls_errors"] == 2
    assert figures["ls_errors_low"] == 0


def test_chain_reads_the_low_layer_pass_apart(tmp_path):
    result, figures = run_chain(tmp_path, "chain_nom_p_slow.dat", low="chain_nom_missed.dat")
    assert result.returncode == 0, result.stderr
    assert figures["ls_errors"] == 0
    assert figures["ls_errors_low"] == 2


def test_chain_sees_an_overlap(tmp_path):
    result, figures = run_chain(tmp_path, "chain_nom_overlap.dat")
    assert result.returncode == 0, result.stderr
    assert figures["dead_min_ns"] == pytest.approx(-0.3, abs=0.002)
    assert figures["dead_skew_ratio"] < 0
    assert figures["hb_overlap_ns"] > 0.2


@pytest.mark.parametrize("case", [None, "garbled_nan.dat", "garbled_empty.dat", "load1_sine.dat"])
def test_chain_fails_on_bad_input(tmp_path, case):
    result, figures = run_chain(tmp_path, case)
    assert result.returncode != 0
    assert "ls_delay_ns" not in figures


# ----------------------------------------------------------------------------
# unit_powerup_post: edges lost after the input ramp (the row) and during it
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case,after,during", [
    # layer 3's P shifter loses two edges during the ramp; an output 0.9 ns
    # after a line edge 0.5 ns before the ramp's end is that edge's answer
    ("powerup_ramp_missed.dat", 0, 2),
    # the same shifter loses two edges after the ramp
    ("powerup_after_missed.dat", 2, 0),
])
def test_powerup_counts_the_ramp_apart(tmp_path, case, after, during):
    result, figures = run_post("unit_powerup_post.py", case, "unit_powerup.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ls_errors_powerup"] == after
    assert figures["ls_errors_ramp"] == during
    assert figures["ls_delay_powerup_ns"] == pytest.approx(0.95, abs=0.01)


@pytest.mark.parametrize("case", [None, "garbled_nan.dat", "chain_low.dat"])
def test_powerup_fails_on_bad_input(tmp_path, case):
    result, figures = run_post("unit_powerup_post.py", case, "unit_powerup.dat", tmp_path)
    assert result.returncode != 0
    assert "ls_errors_powerup" not in figures
