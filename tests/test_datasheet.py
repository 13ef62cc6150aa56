# ============================================================================
# test_datasheet.py   the datasheet generator on known inputs
# ============================================================================

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Status  # noqa: E402

CASES = os.path.join(HERE, "cases")
CORNERS = {"tt": {}, "ss_hot": {}}
HEADER = "row,where,value,unit,netlist\n"
LINES = ["l1_min,tt,1.39,V,schematic\n", "l1_min,ss_hot,1.35,V,schematic\n"]


def values(tmp_path, text, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + text)
    return datasheet.read_values(str(path), CORNERS)


def row(name="l1_min", **limits):
    entry = {"name": name, "about": "Layer 1", "figure": f"load1.{name}_v", "unit": "V", **limits}
    return datasheet.Row(entry, "test")


# ----------------------------------------------------------------------------
# Typical and worst
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [LINES, LINES[::-1]])
def test_typical_and_worst_in_both_orders(tmp_path, order):
    found = values(tmp_path, "".join(order))["l1_min"]
    assert [v.value for v in datasheet.typical(found)] == [1.39]
    assert [(v.value, v.corner) for v in datasheet.worst(row(min=1.32), found)] == [(1.35, "ss_hot")]
    assert [(v.value, v.corner) for v in datasheet.worst(row(max=1.95), found)] == [(1.39, "tt")]
    assert [v.value for v in datasheet.worst(row(min=1.3, max=1.5), found)] == [1.35, 1.39]

    entry = datasheet.Entry(row(min=1.32), found, Status("met"), "schematic", "S")
    assert datasheet.typical_text(entry) == "1.3900 V"
    assert datasheet.worst_text(entry) == "1.3500 V (ss_hot)"


def test_samples_at_tt_give_a_range(tmp_path):
    found = values(tmp_path, "t,tt sample 1,1.401,V,configured\n"
                             "t,tt sample 2,1.398,V,configured\n"
                             "t,ss_hot temp=-20 sample 1,1.397,V,configured\n")["t"]
    assert [v.value for v in datasheet.typical(found)] == [1.398, 1.401]
    assert datasheet.worst(row(min=1.385), found)[0].place() == "ss_hot, -20 C, sample 1"


def test_row_notes_follow_their_rows_with_the_rows_limit():
    power = datasheet.Row({"name": "ctrl_power", "about": "Control", "figure": "balanced.p_uw",
                           "unit": "uW", "max": 300}, "test")
    entries = [datasheet.Entry(r, [], Status("met"), "schematic", "S") for r in (row(min=1.32), power)]
    notes = datasheet.row_notes(entries)
    assert notes[0] == "" and len(notes) == 2
    assert notes[1].startswith("The `ctrl_power` figure") and "margin to 300 µW" in notes[1]
    assert datasheet.row_notes(entries[:1]) == []


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_row_without_value_fails(tmp_path):
    found = values(tmp_path, LINES[0])
    rows = [row(min=1.32), row("l1_ripple", max=60)]
    tags = {"load1": "schematic"}
    figures = {"spec.l1_min": 1.39}
    with pytest.raises(DatasheetError, match="l1_ripple has no value"):
        datasheet.join(rows, found, {"l1_min": Status("met"), "l1_ripple": Status("met")},
                       figures, tags, "S", "test")

    # a row that the run lists as pending is printed so
    entries = datasheet.join(rows, found, {"l1_min": Status("met"),
                                           "l1_ripple": Status("pending", "not built")},
                             figures, tags, "S", "test")
    assert datasheet.status_text(entries[1]) == "pending (not built)"


def test_row_without_verdict_fails():
    report = {"checks": {"spec": {"items": [{"name": "l1_min", "status": "pass"}], "notes": []}}}
    with pytest.raises(DatasheetError, match="no verdict for row l1_ripple"):
        datasheet.statuses(report, [row(min=1.32), row("l1_ripple", max=60)], "test")


@pytest.mark.parametrize("text", [
    "l1_min,tt,,V,schematic\n",
    "l1_min,tt,low,V,schematic\n",
    "l1_min,tt,nan,V,schematic\n",
    "l1_min,tt,1.39,V\n",
    "l1_min,nokit,1.39,V,schematic\n",
    "l1_min,tt sample x,1.39,V,schematic\n",
    "l1_min,tt,1.39,V,drawn\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        values(tmp_path, text)


def test_wrong_header_or_no_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="header"):
        values(tmp_path, LINES[0], header="row,value\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "absent.csv"), CORNERS)


# ----------------------------------------------------------------------------
# Netlist of a bench
# ----------------------------------------------------------------------------

def test_whole_macro_bench_is_extracted_core_schematic_rest(tmp_path):
    folder = tmp_path / "spec" / "load1" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench load1\n* gl_ls, extracted by Magic\n"
                                        ".subckt gl_ls S R\n.ends\n* gl_trim, extracted by Magic\n"
                                        "* gl_cmp, extracted by Magic\n* gl_hb\n")
    drawn = ["gl_cmp", "gl_trim", "gl_ls"]
    assert datasheet.tag_bench(str(tmp_path / "spec"), "load1", drawn, [], True) \
        == "extracted core, schematic rest"
    (folder / "cells.spice").write_text("* The cells of bench load1\n* gl_hb, drawn\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.tag_bench(str(tmp_path / "spec"), "load1", drawn, [], True)


# ----------------------------------------------------------------------------
# Model records and plots
# ----------------------------------------------------------------------------

def test_model_records_and_their_plots(tmp_path):
    efficiency = datasheet.read_record(os.path.join(CASES, "model_efficiency.csv"), "M1",
                                       datasheet.EFFICIENCY_COLUMNS, CORNERS)
    histogram = datasheet.read_record(os.path.join(CASES, "model_histogram.csv"), "M2",
                                      datasheet.HISTOGRAM_COLUMNS, CORNERS)
    assert efficiency.commit == "15dcdd8" and len(efficiency.rows) == 6
    assert min(r["eff_pct"] for r in efficiency.rows if r["corner"] == "ss_hot") == 41.2
    assert sum(r["count"] for r in histogram.rows if r["layer"] == 1) == 200
    datasheet.plot_efficiency(efficiency, str(tmp_path / "efficiency.png"))
    datasheet.plot_load_steps(histogram, str(tmp_path / "load_steps.png"))
    assert (tmp_path / "efficiency.png").stat().st_size > 1000
    assert (tmp_path / "load_steps.png").stat().st_size > 1000


def test_garbled_record_fails(tmp_path):
    lines = open(os.path.join(CASES, "model_efficiency.csv")).read().splitlines()
    cases = {"unsigned.csv": lines[1:], "short.csv": lines[:2] + ["1,0,0,57.2"],
             "corner.csv": lines[:2] + ["1,0,0,57.2,nokit"]}
    for name, text in cases.items():
        (tmp_path / name).write_text("\n".join(text) + "\n")
        with pytest.raises(DatasheetError):
            datasheet.read_record(str(tmp_path / name), "M1", datasheet.EFFICIENCY_COLUMNS, CORNERS)


def test_layer1_plot_needs_its_waveform(tmp_path):
    folder = tmp_path / "spec" / "load1" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "load1_sine.dat"), folder / "load1.dat")
    time, layer, _ = datasheet.layer1_trace(str(tmp_path / "spec"), "tt")
    assert min(layer) == pytest.approx(1.330, abs=0.002)
    datasheet.plot_layer1({"tt": (time, layer)}, row(min=1.32), str(tmp_path / "layer1.png"))
    assert (tmp_path / "layer1.png").stat().st_size > 1000
    with pytest.raises(DatasheetError, match="no waveform"):
        datasheet.layer1_trace(str(tmp_path / "spec"), "ss_hot")
