# ============================================================================
# test_model.py       model equations, parameter fit and records
# ============================================================================

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402
import model_records  # noqa: E402

C_FLY = 25e-12
VDD = 4.5

# an ideal ladder: switches that settle fully, no control current or toggle charge
IDEAL = {
    "vdd": VDD, "c_layer1": 1e-9, "c_layer2": 1e-9, "c_layer3": 1e-9, "c_fly": C_FLY, "alpha": 1.0,
    "q_unit1": 0.0, "q_unit2": 0.0, "q_unit3": 0.0, "i_bias1": 0.0, "i_bias2": 0.0, "i_bias3": 0.0,
    "i_logic_idle": 0.0, "i_logic_full": 0.0, "v_th1": 1.6, "v_th2": 1.6, "v_th3": 1.6,
    "t_cmp1_ns": 1.0, "t_cmp2_ns": 1.0, "t_cmp3_ns": 1.0, "t_switch_ns": 2.0, "step_ns": 0.1,
}


# ----------------------------------------------------------------------------
# Parameter fit
# ----------------------------------------------------------------------------

def transfer_of(share):
    """Transfer current of two capacitors moving share * C * split a full period."""
    return 2 * share * C_FLY * 0.08 / model.FULL_PERIOD


def test_settling_known_share():
    # alpha / (2 - alpha) = 0.5 gives alpha = 2/3
    alpha, c_fly = model.settling(transfer_of(0.5), C_FLY, 0.08)
    assert alpha == pytest.approx(2 / 3)
    assert c_fly == C_FLY


def test_settling_beyond_full_adds_capacitance():
    alpha, c_fly = model.settling(transfer_of(1.25), C_FLY, 0.08)
    assert alpha == 1.0
    assert c_fly == pytest.approx(1.25 * C_FLY)


@pytest.mark.parametrize("transfer", [0.0, -1e-6, float("nan")])
def test_settling_without_transfer_fails(transfer):
    with pytest.raises(model.BenchError):
        model.settling(transfer, C_FLY, 0.08)


def test_switch_delay_known_answer():
    # every switch closes 2.5 ns after each clock edge
    time = np.arange(0, 90e-9, 10e-12)
    data = {"time": time, "v(vl)": 1.5 + 0 * time, "v(vh)": 3.0 + 0 * time, "v(vin)": 4.5 + 0 * time}
    closing = np.zeros_like(time)
    for edge in model.UNIT_EDGES:
        closing[(time > edge + 2.5e-9) & (time < edge + 6e-9)] = 1.0
    for name, upper, lower in model.BRIDGES:
        low = data[lower] if lower else 0 * time
        data["v(xunit.%s.gn)" % name] = low + 1.2 * closing
        data["v(xunit.%s.gp)" % name] = data[upper] + 0 * time
    assert model.switch_delay(data) == pytest.approx(2.5e-9, abs=20e-12)


def test_switch_delay_missing_closing_fails():
    time = np.arange(0, 90e-9, 10e-12)
    data = {"time": time, "v(vl)": 1.5 + 0 * time, "v(vh)": 3.0 + 0 * time, "v(vin)": 4.5 + 0 * time}
    for name, upper, lower in model.BRIDGES:
        data["v(xunit.%s.gn)" % name] = (data[lower] if lower else 0 * time)
        data["v(xunit.%s.gp)" % name] = data[upper] + 0 * time
    with pytest.raises(model.BenchError):
        model.switch_delay(data)


def test_layer_currents_stacked():
    # 1, 2 and 3 mA drawn by layers 1, 2 and 3; the unit flip-flop draws 0.5 mA of layer 1
    one = np.ones(3)
    data = {"i(vvin)": -3e-3 * one, "i(vvh)": 1e-3 * one, "i(vvl)": 0.5e-3 * one, "i(vlog)": -0.5e-3 * one}
    currents = model.layer_currents(data)
    assert currents[2] == pytest.approx(3e-3 * one)
    assert currents[1] == pytest.approx(2e-3 * one)
    assert currents[0] == pytest.approx(1e-3 * one)


# ----------------------------------------------------------------------------
# The model against the ladder's charge equations
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.build(str(tmp_path_factory.mktemp("model")))


def write_params(folder, values):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in values.items():
            handle.write("%s %.9g\n" % (name, value))


def test_ideal_ladder_floor_and_efficiency(binary, tmp_path):
    # every unit toggles every cycle (layer 1 stays below its threshold), so
    # G = 8 C / 20 ns and V1 = VIN/3 - 5/9 I / G; input power is VIN I / 3
    write_params(str(tmp_path), IDEAL)
    figures = model.run_model(binary, str(tmp_path), "ideal", [(0, 1e-3, 0, 0)], 4000, cycles=True)
    rows = np.loadtxt(os.path.join(str(tmp_path), "ideal_cycles.txt"))
    conductance = 8 * C_FLY / model.FULL_PERIOD
    average = VDD / 3 - 5 / 9 * 1e-3 / conductance
    settled = rows[rows[:, 0] > 3000]
    assert figures["toggles_per_cycle"] == pytest.approx(4.0)
    # cycle minima sit below the mean by up to one cycle of droop (10 mV)
    assert np.min(settled[:, 1]) == pytest.approx(average - 0.005, abs=0.006)
    assert figures["eff_pct"] == pytest.approx(100 * average / (VDD / 3), abs=1.0)


def test_balanced_loads_need_no_transfer(binary, tmp_path):
    write_params(str(tmp_path), IDEAL)
    figures = model.run_model(binary, str(tmp_path), "balanced", [(0, 1e-3, 1e-3, 1e-3)], 3000)
    assert figures["l1_min_v"] == pytest.approx(VDD / 3, abs=1e-3)
    assert figures["eff_pct"] == pytest.approx(100.0, abs=0.5)


def test_missing_parameter_fails(binary, tmp_path):
    values = dict(IDEAL)
    del values["alpha"]
    write_params(str(tmp_path), values)
    with pytest.raises(model.BenchError):
        model.run_model(binary, str(tmp_path), "missing", [(0, 1e-3, 0, 0)], 100)


def test_garbled_parameter_fails(binary, tmp_path):
    write_params(str(tmp_path), IDEAL)
    with open(os.path.join(str(tmp_path), "params.txt"), "a") as handle:
        handle.write("alpha one\n")
    with pytest.raises(model.BenchError):
        model.run_model(binary, str(tmp_path), "garbled", [(0, 1e-3, 0, 0)], 100)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_histogram_known_counts(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("10 1.4012 1.5 1.5 4\n20 1.4049 1.5 1.5 4\n30 1.4051 1.5 1.5 4\n")
    counts = model_records.histogram(str(path))
    first = int((1.40 - model_records.BIN_RANGE[0]) / model_records.BIN_V + 0.5)
    assert counts[0][first] == 2
    assert counts[0][first + 1] == 1
    assert sum(counts[1]) == 3


@pytest.mark.parametrize("text", ["10 1.40 1.5\n", "10 0.9 1.5 1.5 4\n", "10 x 1.5 1.5 4\n"])
def test_histogram_bad_rows_fail(tmp_path, text):
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_records.histogram(str(path))
