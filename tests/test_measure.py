# ============================================================================
# test_measure.py     known-answer tests of the bench measurements
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")


def case(name):
    return measure.read_wrdata(os.path.join(CASES, name))


# ----------------------------------------------------------------------------
# load1
# ----------------------------------------------------------------------------

def test_load1_minimum_is_the_dip():
    figures = measure.load1(case("load1_sine.dat"))
    assert figures["l1_min_v"] == pytest.approx(1.330, abs=0.002)


def test_load1_ripple_is_peak_to_peak():
    figures = measure.load1(case("load1_sine.dat"))
    assert figures["l1_ripple_mv"] == pytest.approx(40.0, abs=0.5)
    # layer 2 is layer 1 shifted by 1.55 V, so it is flat
    assert figures["l2_ripple_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["l3_min_v"] == pytest.approx(4.5 - 1.55 - 1.42, abs=0.002)


def test_load1_efficiency():
    # 1.40 mW into the load, 4.5 V x 0.5 mA drawn
    figures = measure.load1(case("load1_sine.dat"))
    assert figures["eff_pct"] == pytest.approx(100 * 1.40 / 2.25, abs=0.01)


def test_efficiency_takes_out_stored_energy():
    # layer 1 gains 71.25 pJ and layer 3 loses 78.75 pJ over the window
    figures = measure.load1(case("load1_ramp.dat"))
    e_load = 1.425 * 1e-3 * 1.5e-6
    e_in = 4.5 * 0.5e-3 * 1.5e-6
    e_stored = 0.5e-9 * ((1.45 ** 2 - 1.40 ** 2) + (1.55 ** 2 - 1.60 ** 2))
    assert figures["eff_pct"] == pytest.approx(100 * e_load / (e_in - e_stored), abs=0.01)


def test_load1_short_takes_its_own_windows():
    # the ramp of load1_ramp starts at 1.5 us, after the short run's 0.6-1.2 us
    figures = measure.load1_short(case("load1_ramp.dat"))
    assert figures["l1_ripple_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["eff_pct"] == pytest.approx(100 * 1.40 / 2.25, abs=0.01)
    figures = measure.load1_short(case("load1_sine.dat"))
    assert figures["l1_min_v"] == pytest.approx(1.330, abs=0.002)
    assert figures["l1_ripple_mv"] == pytest.approx(40.0, abs=0.5)


def test_mean_weights_unequal_steps():
    time = np.array([0.0, 1.0, 4.0])
    value = np.array([0.0, 1.0, 1.0])
    assert measure.mean(time, value, 0.0, 4.0) == pytest.approx(3.5 / 4.0)


def test_window_outside_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.minimum(time, time, 0.5, 3.0)


# ----------------------------------------------------------------------------
# startup: the worst layer in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["startup_layer2_last.dat", "startup_layer3_last.dat"])
def test_settle_takes_the_last_layer(name):
    figures = measure.startup(case(name))
    assert figures["settle_us"] == pytest.approx(0.8, abs=0.005)


def test_settle_is_zero_when_settled_before_ramp_end():
    figures = measure.startup(case("startup_settled.dat"))
    assert figures["settle_us"] == 0.0


def test_never_settled_fails():
    with pytest.raises(measure.MeasureError, match="end of the run"):
        measure.startup(case("startup_never.dat"))


@pytest.mark.parametrize("name", ["startup_layer2_last.dat", "startup_layer3_last.dat"])
def test_peak_takes_the_highest_layer(name):
    figures = measure.startup(case(name))
    assert figures["peak_v"] == pytest.approx(1.9, abs=0.002)


def test_settle_crossing_direction():
    # a layer that falls through the level is below at the end: not settled
    time = np.linspace(0, 2e-6, 201)
    falling = 1.5 - 0.2e6 * time
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [falling], 1.32, 1e-6)


# ----------------------------------------------------------------------------
# alone and reset: figures taken in their own windows
# ----------------------------------------------------------------------------

def test_alone_takes_each_layer_in_its_window():
    figures = measure.alone(case("alone_dips.dat"))
    assert figures["l2_min_v"] == pytest.approx(1.35, abs=0.002)
    assert figures["l3_min_v"] == pytest.approx(1.33, abs=0.002)


def test_reset_figures():
    figures = measure.reset(case("reset_release.dat"))
    assert figures["rst_peak_v"] == pytest.approx(1.80, abs=0.005)
    assert figures["rst_release_min_v"] == pytest.approx(1.30, abs=0.002)
    # 1.45 - 0.15 (1 - |t - 1.6| / 0.1) rises through 1.32 at 1.6 + 0.1 / 7.5 us
    assert figures["rst_settle_us"] == pytest.approx(0.3 + 0.1 / 7.5, abs=0.003)


def test_controller_counts_toggles_and_group():
    figures = measure.controller(case("controller_toggles.dat"))
    # the group is the count of free nets low: read the other way round the
    # case would give a mean of 2.5 and a maximum of 3
    assert figures["toggles_per_cycle"] == pytest.approx(2.5, abs=0.02)
    assert figures["group_mean"] == pytest.approx(1.5, abs=0.01)
    assert figures["group_max"] == 2.0


def test_second_file_adds_controller_figures():
    result = subprocess.run([sys.executable, SCRIPT, "load1", os.path.join(CASES, "load1_sine.dat"),
                             os.path.join(CASES, "controller_toggles.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[-3:] == ["toggles_per_cycle", "group_mean", "group_max"]


# ----------------------------------------------------------------------------
# garbled files fail, with a message and a non-zero exit
# ----------------------------------------------------------------------------

GARBLED = {
    "garbled_truncated.dat": "fields",
    "garbled_text.dat": "not numeric",
    "garbled_missing_column.dat": "missing column",
    "garbled_empty.dat": "no data",
    "garbled_nan.dat": "NaN",
}


@pytest.mark.parametrize("name,message", sorted(GARBLED.items()))
def test_garbled_file_raises(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.load1(case(name))


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_exits_nonzero(name):
    result = subprocess.run([sys.executable, SCRIPT, "load1", os.path.join(CASES, name)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "measure.py:" in result.stderr
    assert "=" not in result.stdout


def test_missing_file_exits_nonzero():
    result = subprocess.run([sys.executable, SCRIPT, "load1", os.path.join(CASES, "absent.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_good_file_prints_figures():
    result = subprocess.run([sys.executable, SCRIPT, "load1", os.path.join(CASES, "load1_sine.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["l1_min_v", "l1_ripple_mv", "l2_min_v", "l2_ripple_mv",
                     "l3_min_v", "l3_ripple_mv", "eff_pct"]
