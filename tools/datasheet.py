#!/usr/bin/env python3
# ============================================================================
# datasheet.py        datasheet of the macro from its sign-off run
# ============================================================================
"""Writes the macro's datasheet (doc/datasheet.md) and its plots
(doc/datasheet/*.png) from the last sign-off run in build/signoff, the
configurations in signoff/, the README's diagram and port table, and the
model's records in doc/model/.

    python3 tools/datasheet.py --commit HASH [--build DIR] [--model DIR]
                               [--without-model] [--out FILE]

HASH is the commit that the run was made on: every project file that the run
read must equal its version there, and so must the configurations read here.
A missing file, a row with no value or a line that cannot be read stops the
generator with the reason, and nothing is written.  --without-model leaves
out the model's records while they do not exist, and the sections that need
them say so."""

import argparse
import csv
import glob
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import trim  # noqa: E402

MACRO = "glass_ladder"
LIMITS = "signoff/glass_ladder.limits.toml"
CONFIG = "signoff/glass_ladder.toml"
PENDING = "signoff/pending"
README = "README.md"
CONTROLLER = "rtl/gl_ctrl.sv"
CONSTRAINTS = "flow/gl_ctrl.sdc"
SETTLE_LINE = re.compile(r"^set_input_delay -clock CLK -max (\d+(?:\.\d+)?)\s+\$comparators\s*$", re.M)
MODEL_BENCH = "model"
FLOW_BENCH = "logic_flow"
NOISE_WORD = "noise"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
VERDICTS = ("PASS", "OPEN", "FAIL")
EFFICIENCY_COLUMNS = ["i1_ma", "i2_ma", "i3_ma", "eff_pct", "corner"]
HISTOGRAM_COLUMNS = ["corner", "layer", "bin_low_v", "bin_high_v", "count"]
MADE_BY = re.compile(r"^# made by (\S.*) on commit ([0-9a-f]{7,40})$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.+)$")
CELL_HEADER = re.compile(r"^\* (\S+?)(, extracted by Magic)?$")
SHOWN_UNITS = {"uW": "µW", "us": "µs", "ratio": "", "count": "", "": ""}
PLOTS = ("trim_thresholds.png", "layer1.png", "efficiency.png", "load_steps.png")

# What a row's bench simulates that the row's words do not say, printed after a
# table that holds the row; {limit} is the row's limit.  cmp_delay: the cmpdelay
# bench's circuit and clock; ctrl_power: the balanced bench's view of gl_ctrl.
ROW_NOTES = {
    "cmp_delay": "The `cmp_delay` figure is measured on layer 2's comparator with its string, "
                 "CLK from a 100 ps edge through 100 Ω, CLK rising 50 % to DP or DN 50 %; in "
                 "the macro the clock buffer's and clock shifters' slower edges make the "
                 "decision later.",
    "ctrl_power": "The `ctrl_power` figure simulates gl_ctrl's kit cells from the kit's SPICE "
                  "netlists, without junction areas, in-cell or routed wiring, so its logic "
                  "share and total read low and the margin to {limit} is smaller than shown.",
}


class DatasheetError(Exception):
    """An input that cannot give the datasheet."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def shown(path):
    """A path as the datasheet prints it: from the project's root where inside it."""
    path = os.path.abspath(path)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


def project(path):
    return os.path.join(ROOT, path)


def read_bytes(path):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: cannot read ({error.strerror})") from None


def read_text(path):
    try:
        return read_bytes(path).decode("utf-8")
    except UnicodeDecodeError:
        raise DatasheetError(f"{shown(path)}: not UTF-8 text") from None


def parse_toml(text, origin):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{origin}: {error}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def git(*args):
    result = subprocess.run(["git", "-C", ROOT, *args], capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {result.stderr.decode().strip()}")
    return result.stdout


def committed(commit, path):
    """A project file as it is at the commit."""
    try:
        return git("show", f"{commit}:{path}").decode("utf-8")
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} at {commit}: not UTF-8 text") from None


# ----------------------------------------------------------------------------
# Rows and their values
# ----------------------------------------------------------------------------

class Row:
    """One [[spec]] row of a configuration."""

    def __init__(self, entry, origin):
        try:
            self.name = entry["name"]
            self.about = entry["about"]
            self.figure = entry["figure"]
        except KeyError as key:
            raise DatasheetError(f"{origin}: a [[spec]] row has no {key}") from None
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = entry.get("samples", 0)
        self.origin = origin
        self.bench = self.figure.split(".")[0]

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


class Value:
    """One line of values.csv."""

    def __init__(self, corner, details, value, unit, netlist):
        self.corner = corner
        self.details = details
        self.value = value
        self.unit = unit
        self.netlist = netlist

    def place(self):
        return ", ".join([self.corner] + self.details)


def rows_of(config, origin):
    entries = config.get("spec", [])
    if not isinstance(entries, list):
        raise DatasheetError(f"{origin}: [[spec]] is not a list of rows")
    return [Row(entry, origin) for entry in entries]


def corners_of(config, origin):
    corners = config.get("corner", [])
    names = [corner.get("name") for corner in corners]
    if not corners or None in names:
        raise DatasheetError(f"{origin}: no named [[corner]]")
    return {corner["name"]: corner for corner in corners}


def parse_where(text, corners):
    """Corner and details (sample, temperature, supply) of a values.csv place."""
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"place {text!r} does not start with a corner of the configuration")
    details = []
    rest = words[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            details.append(f"sample {rest[1]}")
            rest = rest[2:]
            continue
        match = re.fullmatch(r"([a-z_]+)=(-?[0-9.]+)", rest[0])
        if not match:
            raise DatasheetError(f"place {text!r}: cannot read {rest[0]!r}")
        key, number = match.groups()
        details.append({"temp": f"{number} C", "vdd": f"{number} V"}.get(key, f"{key} {number}"))
        rest = rest[1:]
    return words[0], details


def read_values(path, corners):
    """Values of every row in a run's spec/values.csv, by row name."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)}: line {number} has {len(record)} fields, not 5")
        row, where, text, unit, netlist = record
        if not row or not text.strip():
            raise DatasheetError(f"{shown(path)}: line {number} has no row name or no value")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}: line {number}: value {text!r} "
                                 f"is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}: line {number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{shown(path)}: line {number}: netlist {netlist!r} is unknown")
        try:
            corner, details = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{shown(path)}: line {number}: {error}") from None
        found.setdefault(row, []).append(Value(corner, details, value, unit, netlist))
    if not found:
        raise DatasheetError(f"{shown(path)}: no value")
    return found


def typical(values):
    """Values at tt: [value], [least, greatest] over samples and rails, or [] where tt did not run."""
    at_tt = [value for value in values if value.corner == "tt"]
    if len(at_tt) <= 1:
        return at_tt
    return [min(at_tt, key=lambda v: v.value), max(at_tt, key=lambda v: v.value)]


def worst(row, values):
    """The lowest value for a lower limit, the highest for an upper one, both ends otherwise."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    least = min(values, key=lambda v: v.value)
    greatest = max(values, key=lambda v: v.value)
    if row.high is None and row.low is not None:
        return [least]
    if row.low is None and row.high is not None:
        return [greatest]
    return [least, greatest]


# ----------------------------------------------------------------------------
# Verdicts of a run
# ----------------------------------------------------------------------------

class Status:
    """A row's verdict as the sign-off printed it."""

    def __init__(self, kind, reason=""):
        self.kind = kind
        self.reason = reason


def read_report(path, name):
    report = read_json(path)
    for key in ("name", "verdict", "checks", "figures", "inputs", "not_run"):
        if key not in report:
            raise DatasheetError(f"{shown(path)}: no {key!r}")
    if report["name"] != name:
        raise DatasheetError(f"{shown(path)}: the run is {report['name']!r}, not {name!r}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{shown(path)}: verdict {report['verdict']!r} is not that of a whole run")
    return report


def statuses(report, rows, origin):
    """Status of every row from the spec check's items and its stretch notes."""
    try:
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{origin}: the spec check has no items or notes") from None
    names = {row.name for row in rows}
    found = {}
    for item in items:
        name, state = item.get("name"), item.get("status")
        if name == "corners":
            continue
        if name not in names:
            raise DatasheetError(f"{origin}: item {name!r} is no row of the configuration")
        if state == "pass":
            found[name] = Status("met")
        elif state == "fail" and item.get("pending"):
            found[name] = Status("pending", item["pending"])
        elif state == "fail":
            found[name] = Status("missed", item.get("text", ""))
        else:
            raise DatasheetError(f"{origin}: row {name} has status {state!r}")
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if not match:
            continue
        name, state, text = match.groups()
        if name not in names:
            raise DatasheetError(f"{origin}: stretch note names {name!r}, no row of the configuration")
        if state == "measured":
            kind = "measured"
        elif state == "not measured":
            kind = "not measured"
        elif state.startswith("met"):
            kind = "met"
        elif state.startswith("missed"):
            kind = "missed"
        else:
            raise DatasheetError(f"{origin}: cannot read the stretch note {note!r}")
        found[name] = Status(kind, text)
    for row in rows:
        if row.name not in found:
            raise DatasheetError(f"{origin}: no verdict for row {row.name}")
    return found


# ----------------------------------------------------------------------------
# Netlists of a bench
# ----------------------------------------------------------------------------

def read_cells(path, bench):
    """Cells that a run simulated: (extracted, schematic), from the headers of its cells.spice."""
    extracted, schematic = set(), set()
    lines = [line for line in read_text(path).splitlines() if line.startswith("*")]
    if not lines or lines[0] != f"* The cells of bench {bench}":
        raise DatasheetError(f"{shown(path)}: first line does not name bench {bench}")
    for line in lines[1:]:
        match = CELL_HEADER.match(line)
        if not match:
            raise DatasheetError(f"{shown(path)}: cannot read {line!r}")
        (extracted if match.group(2) else schematic).add(match.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{shown(path)}: no cell")
    return frozenset(extracted), frozenset(schematic)


def bench_cells(spec_folder, bench):
    """The cells of every run folder of a bench, which must agree."""
    folders = sorted(glob.glob(os.path.join(spec_folder, bench, "*", "")))
    if not folders:
        raise DatasheetError(f"{shown(os.path.join(spec_folder, bench))}: no run folder")
    seen = None
    for folder in folders:
        cells = read_cells(os.path.join(folder, "cells.spice"), bench)
        if seen is not None and cells != seen:
            raise DatasheetError(f"{shown(folder)}: other cells than the bench's first run")
        seen = cells
    return seen


def netlist_tag(extracted, schematic, drawn):
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    if set(drawn) <= extracted:
        return "extracted core, schematic rest"
    return f"extracted {', '.join(sorted(extracted))}, schematic rest"


def tag_bench(spec_folder, bench, drawn, values, layout_only):
    """model, schematic or extracted (with what stayed schematic) for every figure of a bench."""
    if bench in (MODEL_BENCH, "model_floor"):
        return "model"
    # the controller's benches: RTL and synthesised netlist in Icarus, the model in Verilator
    if bench == "logic":
        return "logic (RTL, synthesised netlist, model)"
    # the flow times the routed controller on its extracted parasitics
    if bench == FLOW_BENCH:
        return "extracted (routed controller)"
    if not os.path.isdir(os.path.join(spec_folder, bench)):
        if values:
            raise DatasheetError(f"bench {bench} has values but no run folder")
        return "not run"
    extracted, schematic = bench_cells(spec_folder, bench)
    if layout_only and not extracted <= set(drawn):
        raise DatasheetError(f"bench {bench} ran extracted cells that have no layout key: "
                             f"{', '.join(sorted(extracted - set(drawn)))}")
    for value in values:
        if value.netlist in ("configured", "layout") and schematic:
            raise DatasheetError(f"bench {bench}: values.csv says {value.netlist}, its cells.spice "
                                 f"has schematic cells")
        if value.netlist == "schematic" and not schematic:
            raise DatasheetError(f"bench {bench}: values.csv says schematic, its cells.spice has none")
    return netlist_tag(extracted, schematic, drawn)


# ----------------------------------------------------------------------------
# Rows with their figures
# ----------------------------------------------------------------------------

class Entry:
    """A row with its values, verdict, netlist and run."""

    def __init__(self, row, values, status, tag, run):
        self.row = row
        self.values = values
        self.status = status
        self.tag = tag
        self.run = run
        self.outside = sum(not row.holds(value.value) for value in values)


def close(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


def join(rows, values, found, figures, tags, run, origin):
    """Every row with its values; fails on a row with no value that the run did not list as open."""
    names = {row.name for row in rows}
    for name in values:
        if name not in names:
            raise DatasheetError(f"{origin}: values.csv holds row {name}, which no configuration names")
    result = []
    for row in rows:
        own = values.get(row.name, [])
        status = found[row.name]
        if not own and status.kind not in ("pending", "not measured"):
            raise DatasheetError(f"{origin}: row {row.name} has no value in values.csv")
        for value in own:
            if value.unit != row.unit:
                raise DatasheetError(f"{origin}: row {row.name} is in {value.unit!r}, not {row.unit!r}")
        entry = Entry(row, own, status, tags[row.bench], run)
        if own and (row.low is not None or row.high is not None):
            figure = figures.get(f"spec.{row.name}")
            if figure is None or not any(close(figure, v.value) for v in worst(row, own)):
                raise DatasheetError(f"{origin}: report.json gives row {row.name} as {figure}, "
                                     f"which is no worst value of values.csv")
            if status.kind == "met" and entry.outside:
                raise DatasheetError(f"{origin}: row {row.name} is met in report.json, "
                                     f"but {entry.outside} values of values.csv miss its limit")
            if status.kind == "missed" and not entry.outside:
                raise DatasheetError(f"{origin}: row {row.name} is missed in report.json, "
                                     f"but every value of values.csv meets its limit")
        result.append(entry)
    return result


class Run:
    """One sign-off run of a configuration, with its rows."""

    def __init__(self, key, config_path, folder, commit, drawn, layout_only):
        self.key = key
        self.config_path = config_path
        self.folder = folder
        self.commit = commit
        self.command = f"signoff run {config_path}"
        config = parse_toml(committed(commit, config_path), config_path)
        rows = rows_of(config, config_path)
        if "include" in config:
            included = parse_toml(committed(commit, config["include"]), config["include"])
            rows = rows_of(included, config["include"]) + rows
            config = {**included, **config}
        self.corners = corners_of(config, config_path)
        self.report = read_report(os.path.join(folder, "report.json"), os.path.basename(folder))
        values = read_values(os.path.join(folder, "spec", "values.csv"), self.corners)
        found = statuses(self.report, rows, shown(folder))
        spec_folder = os.path.join(folder, "spec")
        tags = {}
        for row in rows:
            if row.bench not in tags:
                bench_values = [v for r in rows if r.bench == row.bench for v in values.get(r.name, [])]
                tags[row.bench] = tag_bench(spec_folder, row.bench, drawn, bench_values, layout_only)
        self.entries = join(rows, values, found, self.report["figures"], tags, key, shown(folder))

    def entry(self, name):
        for entry in self.entries:
            if entry.row.name == name:
                return entry
        raise DatasheetError(f"{self.config_path} has no row {name}")


def check_inputs(commit, report, origin):
    """Every project file that a run read equals its version at the commit."""
    checked = 0
    for path, digest in sorted(report["inputs"].items()):
        if os.path.isabs(path) or path.startswith("build/"):
            continue
        blob = git("show", f"{commit}:{path}")
        if hashlib.sha256(blob).hexdigest() != digest:
            raise DatasheetError(f"{origin}: {path} at commit {commit} is not the file that the run "
                                 f"read, so the run was not made on that commit")
        checked += 1
    if not checked:
        raise DatasheetError(f"{origin}: the run read no project file, so its commit cannot be checked")


def check_unchanged(commit, path):
    if git("show", f"{commit}:{path}") != read_bytes(project(path)):
        raise DatasheetError(f"{path} differs from its version at commit {commit}, which the "
                             f"datasheet must describe")


# ----------------------------------------------------------------------------
# Model records, README, controller, pending list
# ----------------------------------------------------------------------------

class Record:
    """A table of the model with the command and commit that made it."""

    def __init__(self, path, key, command, commit, rows):
        self.path = path
        self.key = key
        self.command = command
        self.commit = commit
        self.rows = rows


def read_record(path, key, columns, corners):
    lines = read_text(path).splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{shown(path)}: no data under the header")
    made = MADE_BY.match(lines[0])
    if not made:
        raise DatasheetError(f"{shown(path)}: first line is not '# made by COMMAND on commit HASH'")
    if lines[1].split(",") != columns:
        raise DatasheetError(f"{shown(path)}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise DatasheetError(f"{shown(path)}: line {number} has {len(fields)} fields, "
                                 f"not {len(columns)}")
        record = {}
        for name, field in zip(columns, fields):
            if name == "corner":
                if field not in corners:
                    raise DatasheetError(f"{shown(path)}: line {number}: {field!r} is no corner")
                record[name] = field
                continue
            try:
                number_read = float(field) if name not in ("layer", "count") else int(field)
            except ValueError:
                raise DatasheetError(f"{shown(path)}: line {number}: {name} {field!r} "
                                     f"is not a number") from None
            if not math.isfinite(number_read) or number_read < 0:
                raise DatasheetError(f"{shown(path)}: line {number}: {name} {field!r} is out of range")
            record[name] = number_read
        if "eff_pct" in record and not 0 < record["eff_pct"] <= 100:
            raise DatasheetError(f"{shown(path)}: line {number}: efficiency out of 0-100 %")
        if "layer" in record and record["layer"] not in (1, 2, 3):
            raise DatasheetError(f"{shown(path)}: line {number}: layer {record['layer']} "
                                 f"is not 1, 2 or 3")
        if "bin_low_v" in record and not record["bin_low_v"] < record["bin_high_v"]:
            raise DatasheetError(f"{shown(path)}: line {number}: bin ends are not in order")
        rows.append(record)
    return Record(path, key, made.group(1), made.group(2), rows)


def readme_parts(text, path):
    """The block diagram and the port table of the README."""
    diagram = re.search(r"^```\n(.*?)^```$", text, re.S | re.M)
    if not diagram:
        raise DatasheetError(f"{shown(path)}: no block diagram")
    section = re.search(r"^## \d+\. Ports\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{shown(path)}: no Ports section")
    table = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(table) < 3 or not table[0].lower().startswith("| port"):
        raise DatasheetError(f"{shown(path)}: the Ports section has no port table")
    return diagram.group(1).rstrip("\n"), table


def controller_parameters(text, path):
    found = {}
    for name in ("K_UP", "K_DOWN"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise DatasheetError(f"{shown(path)}: no parameter {name}")
        found[name] = int(match.group(1))
    return found


def comparator_settle_ns(text, path):
    """The latest arrival of C1..C3 after CLK rises that the controller's constraints allow."""
    match = SETTLE_LINE.search(text)
    if not match:
        raise DatasheetError(f"{shown(path)}: no maximum input delay of the comparators")
    return float(match.group(1))


def read_pending(text, path):
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^(\S+)\s{2,}(\S.*)$", line)
        if not match:
            raise DatasheetError(f"{shown(path)}: line {number} is not 'KEY  reason'")
        entries[match.group(1)] = match.group(2)
    return entries


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def quantity(value, unit="", suffix=True):
    if unit == "V":
        text = f"{value:.4f}"
    elif value == int(value) and abs(value) < 1e6:
        text = f"{value:.0f}"
    elif abs(value) >= 1000:
        text = f"{value:.0f}"
    else:
        text = f"{value:.4g}"
    shown_unit = SHOWN_UNITS.get(unit, unit) if suffix else ""
    return f"{text} {shown_unit}" if shown_unit else text


def bound(value, unit):
    shown_unit = SHOWN_UNITS.get(unit, unit)
    return f"{value:g} {shown_unit}" if shown_unit else f"{value:g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {bound(row.high, row.unit)}"
    if row.low is not None:
        return f"≥ {bound(row.low, row.unit)}"
    if row.high is not None:
        return f"≤ {bound(row.high, row.unit)}"
    return "none (reported)"


def at(value):
    return f"{quantity(value.value, value.unit)} ({value.place()})"


def typical_text(entry):
    if not entry.values:
        return "pending"
    found = typical(entry.values)
    if not found:
        corners = sorted({value.corner for value in entry.values})
        return f"not run at tt ({', '.join(corners)} only)"
    if len(found) == 1:
        return quantity(found[0].value, found[0].unit)
    least, greatest = found
    if close(least.value, greatest.value):
        count = len([value for value in entry.values if value.corner == "tt"])
        return f"{quantity(least.value, least.unit)} (all {count} values)"
    return f"{quantity(least.value, least.unit, False)} to {quantity(greatest.value, greatest.unit)}"


def worst_text(entry):
    if not entry.values:
        return "pending"
    row = entry.row
    places = {value.place() for value in entry.values}
    if len(places) == 1:
        return f"{at(entry.values[0])}, the only corner"
    ends = worst(row, entry.values)
    if close(ends[0].value, ends[-1].value) and close(min(v.value for v in entry.values),
                                                       max(v.value for v in entry.values)):
        plain = all(not value.details for value in entry.values)
        count = f"all {len(places)} corners" if plain else f"all {len(entry.values)} values"
        return f"{quantity(ends[0].value, ends[0].unit)} ({count})"
    if len(ends) == 1:
        return at(ends[0])
    if row.low is None and row.high is None:
        return f"{at(ends[0])} to {at(ends[1])}"
    return f"{at(ends[0])} and {at(ends[1])}"


def status_text(entry):
    kind, count = entry.status.kind, len(entry.values)
    missed = f"missed by {entry.outside} of {count} values"
    if kind == "met":
        text = "met"
    elif kind == "measured":
        text = "reported"
    elif kind == "missed":
        text = missed
    elif kind == "not measured":
        text = f"not measured ({entry.status.reason})"
    elif entry.values:
        text = f"{missed}, pending" if entry.outside else "met, pending"
    else:
        text = f"pending ({entry.status.reason})"
    return f"stretch, {text}" if entry.row.stretch else text


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"resistors {res}, capacitors {cap}"


def row_label(row):
    return f"{row.about} (`{row.name}`)"


def table(header, rows):
    """A Markdown table; a blank cell is an error, never printed."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, not {len(header)}")
        cells = [str(cell) for cell in row]
        if any(not cell.strip() or cell.strip().lower() == "nan" for cell in cells):
            raise DatasheetError(f"table row {row} has a blank cell")
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return lines


def entry_table(entries):
    header = ["row", "limit", "typical (tt)", "worst (corner)", "status", "netlist", "run"]
    return table(header, [[row_label(e.row), limit_text(e.row), typical_text(e), worst_text(e),
                           status_text(e), e.tag, e.run] for e in entries])


def row_notes(entries):
    """The notes of ROW_NOTES on these entries' rows, a paragraph each, for after their table."""
    lines = []
    for entry in entries:
        if entry.row.name in ROW_NOTES:
            limit = bound(entry.row.high, entry.row.unit) if entry.row.high is not None else ""
            lines += ["", ROW_NOTES[entry.row.name].format(limit=limit)]
    return lines


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)


def plot_trim(before, after, row, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    every = [v.value for v in before + after]
    step = trim.LSB / 4
    start = math.floor(min(every + [row.low]) / step) * step - step
    stop = math.ceil(max(every + [row.high]) / step) * step + step
    bins = [start + i * step for i in range(int(round((stop - start) / step)) + 1)]
    axes.hist([v.value for v in before], bins=bins, alpha=0.6,
              label=f"before trim (code {trim.MID_CODE})")
    axes.hist([v.value for v in after], bins=bins, alpha=0.6, label="after trim")
    for bound in (row.low, row.high):
        axes.axvline(bound, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("threshold of a rail (V)")
    axes.set_ylabel("rails")
    axes.legend(fontsize=8)
    save(figure, path)


def layer1_trace(spec_folder, corner):
    path = os.path.join(spec_folder, "load1", corner, "load1.dat")
    if not os.path.exists(path):
        raise DatasheetError(f"{shown(path)}: no waveform of load1 at {corner}")
    try:
        waves = measure.read_wrdata(path)
        return waves["time"], measure.layers(waves)[0], path
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def plot_layer1(traces, row, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (time, layer) in traces.items():
        axes.plot([t * 1e6 for t in time], layer, linewidth=0.7, label=corner)
    axes.axhline(row.low, color="black", linestyle="--", linewidth=1,
                 label=f"{bound(row.low, 'V')} limit")
    axes.axhline(trim.TARGET, color="grey", linestyle=":", linewidth=1, label="trimmed threshold")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("layer 1 (V)")
    axes.legend(fontsize=8)
    save(figure, path)


def mix_name(record):
    return "/".join(f"{record[key]:g}" for key in ("i1_ma", "i2_ma", "i3_ma"))


def plot_efficiency(record, path):
    plt = pyplot()
    mixes = sorted({(r["i1_ma"], r["i2_ma"], r["i3_ma"]) for r in record.rows})
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in sorted({r["corner"] for r in record.rows}):
        points = sorted((mixes.index((r["i1_ma"], r["i2_ma"], r["i3_ma"])), r["eff_pct"])
                        for r in record.rows if r["corner"] == corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=corner)
    axes.set_xticks(range(len(mixes)))
    axes.set_xticklabels(["/".join(f"{i:g}" for i in mix) for mix in mixes], rotation=60, fontsize=7)
    axes.set_xlabel("load of layers 1/2/3 (mA)")
    axes.set_ylabel("efficiency (%)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_load_steps(record, path):
    plt = pyplot()
    corners = sorted({r["corner"] for r in record.rows})
    figure, axes_list = plt.subplots(len(corners), 1, figsize=(5.5, 1.2 + 1.6 * len(corners)),
                                     squeeze=False)
    for axes, corner in zip(axes_list[:, 0], corners):
        for layer in (1, 2, 3):
            bins = sorted((r["bin_low_v"], r["bin_high_v"], r["count"]) for r in record.rows
                          if r["corner"] == corner and r["layer"] == layer)
            if bins:
                axes.bar([b[0] for b in bins], [b[2] for b in bins], width=[b[1] - b[0] for b in bins],
                         align="edge", alpha=0.5, color=f"C{layer - 1}", label=f"layer {layer}")
        axes.set_ylabel(f"count, {corner}", fontsize=8)
        axes.legend(fontsize=7)
    axes_list[-1, 0].set_xlabel("layer voltage (V)")
    save(figure, path)


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

class Sheet:
    """Reads every input, then writes the text and the plots."""

    def __init__(self, options):
        self.options = options
        self.sources = []
        self.commit = self.resolve(options.commit)
        build = options.build
        macro_folder = os.path.join(build, MACRO)

        # configurations at the run's commit
        at = f" at {self.commit}"
        self.sources += [LIMITS + at, CONFIG + at]
        config = parse_toml(committed(self.commit, CONFIG), CONFIG)
        self.drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
        if not self.drawn:
            raise DatasheetError(f"{CONFIG}: no [[cell]] with a layout key")
        for path in ("benches/trim.py", "benches/measure.py"):
            check_unchanged(self.commit, path)

        # the macro's run and the drawn cells' runs
        self.macro = Run("S", CONFIG, macro_folder, self.commit, self.drawn, True)
        check_inputs(self.commit, self.macro.report, shown(macro_folder))
        self.sources += [shown(os.path.join(macro_folder, "spec", "values.csv")),
                         shown(os.path.join(macro_folder, "report.json")),
                         shown(os.path.join(macro_folder, "spec")) + "/*/*/cells.spice"]
        self.cells = []
        for index, cell in enumerate(self.drawn, start=1):
            folder = os.path.join(build, cell)
            run = Run(f"C{index}", f"signoff/{cell}.toml", folder, self.commit, self.drawn, False)
            check_inputs(self.commit, run.report, shown(folder))
            self.cells.append((cell, run))
            self.sources += [f"signoff/{cell}.toml" + at, shown(os.path.join(folder, "report.json")),
                             shown(os.path.join(folder, "spec", "values.csv")),
                             shown(os.path.join(folder, "spec")) + "/*/*/cells.spice"]

        # facts from the project's own files
        self.diagram, self.ports = readme_parts(committed(self.commit, README), README)
        self.parameters = controller_parameters(committed(self.commit, CONTROLLER), CONTROLLER)
        self.settle_ns = comparator_settle_ns(committed(self.commit, CONSTRAINTS), CONSTRAINTS)
        self.pending = read_pending(committed(self.commit, PENDING), PENDING)
        self.pictures = {}
        for cell in self.drawn:
            picture = project(f"doc/layout/{cell}.png")
            if not os.path.isfile(picture):
                raise DatasheetError(f"{shown(picture)}: no layout picture of {cell}")
            self.pictures[cell] = picture
        self.sources += [path + at for path in (PENDING, README, CONTROLLER, "benches/trim.py",
                                                "benches/measure.py")]
        self.sources.append("doc/layout/*.png")

        # model records
        self.efficiency = self.histogram = None
        model = options.model
        names = [os.path.join(model, "efficiency.csv"), os.path.join(model, "histogram.csv")]
        if options.without_model:
            present = [shown(path) for path in names if os.path.exists(path)]
            if present:
                raise DatasheetError(f"--without-model, but {', '.join(present)} exist")
        else:
            self.efficiency = read_record(names[0], "M1", EFFICIENCY_COLUMNS, self.macro.corners)
            self.histogram = read_record(names[1], "M2", HISTOGRAM_COLUMNS, self.macro.corners)
            self.sources += [shown(path) for path in names]

        # waveforms of layer 1
        self.floor = self.macro.entry("l1_min")
        worst_corner = worst(self.floor.row, self.floor.values)[0].corner
        self.trace_corners = ["tt"] + ([worst_corner] if worst_corner != "tt" else [])
        self.traces = {}
        for corner in self.trace_corners:
            time, layer, path = layer1_trace(os.path.join(macro_folder, "spec"), corner)
            self.traces[corner] = (time, layer)
            self.sources.append(shown(path))

    @staticmethod
    def resolve(commit):
        try:
            full = git("rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").decode().strip()
        except DatasheetError:
            raise DatasheetError(f"{commit} is no commit of the project") from None
        return git("rev-parse", "--short", full).decode().strip()

    # ------------------------------------------------------------------------
    # Sections
    # ------------------------------------------------------------------------

    def header(self, command):
        lines = ["# glass_ladder datasheet", "",
                 f"Generated by `tools/datasheet.py`, the generator of `make datasheet`, with "
                 f"`{command}`; do not edit.",
                 "It is made from these files:", ""]
        lines += [f"- `{source}`" for source in dict.fromkeys(self.sources)]
        if self.options.without_model:
            lines += ["", "The model's records were left out (`--without-model`), because they "
                          "are not made yet."]
        lines += ["", "Every figure names the run that made it by its key in the table below.", ""]
        runs = [["S", f"`{self.macro.command}`", self.commit, shown(self.macro.folder),
                 f"SIGNOFF {self.macro.report['verdict']}"]]
        for cell, run in self.cells:
            runs.append([run.key, f"`{run.command}`", self.commit, shown(run.folder),
                         f"SIGNOFF {run.report['verdict']}"])
        for record in (self.efficiency, self.histogram):
            if record:
                runs.append([record.key, f"`{record.command}`", record.commit, shown(record.path),
                             "model record"])
        lines += table(["key", "command", "commit", "results", "verdict"], runs)
        not_run = self.macro.report["not_run"]
        if not_run:
            lines += ["", f"Run S left out: {', '.join(map(str, not_run))}."]
        lines += ["", "The netlist column says what each figure was simulated on. Extracted means "
                      "every cell of the bench from its drawn layout (C-only extraction). Extracted "
                      f"core, schematic rest means {', '.join(self.drawn)} extracted and the power "
                      "stage, phase generators and controller from their schematic and synthesised "
                      "netlists. Model means the real-number model or its records.", ""]
        return lines

    def description(self):
        low = self.floor.row.low
        return ["## 1. Description", "",
                "glass_ladder is a SKY130 hard macro that holds three voltage-stacked 1.5 V core "
                "layers on one 4.5 V input. It is a 3:1 symmetric-ladder switched-capacitor "
                "converter that moves only the load mismatch between the layers. A StrongARM "
                "comparator on each layer compares a trimmed tap of a resistor string with a "
                "reference, and the controller on layer 1 switches the four ladder units. A "
                "proactive group of units toggles every cycle, and each comparator trip gives one "
                "more unit a toggle (hybrid single-bound control). Every layer is held above a "
                f"trimmed lower bound of {trim.TARGET:.2f} V and stays above {low:.2f} V when one "
                f"layer draws the whole {measure.LOAD * 1e3:g} mA mismatch.", "",
                "The block diagram shows the three layers, each with its comparator, trim string "
                "and half-bridges, and the controller on layer 1.", "",
                "```", self.diagram, "```", ""]

    def pins(self):
        return ["## 2. Pins", "",
                "The pins of `glass_ladder` are listed below in their SPICE order. CLK, RST_N, EN, "
                "TRIM1 and CMP1 to CMP3 swing between VSS and VL, TRIM2 and REF2 are referred to "
                "VL, and TRIM3 and REF3 to VH.", ""] + self.ports + [""]

    def conditions(self):
        corners = self.macro.corners
        inputs = [corner["vdd"] for corner in corners.values()]
        temperatures = [corner["temp"] for corner in corners.values()]
        typical_input = corners["tt"]["vdd"]
        lines = ["## 3. Operating conditions", "",
                 "The macro is specified under the conditions below, which are also those of its "
                 "benches.", ""]
        lines += table(["parameter", "condition", "value"], [
            ["input VIN", "to VSS",
             f"{min(inputs):g} to {max(inputs):g} V, {typical_input:g} V typical"],
            ["temperature", "devices", f"{min(temperatures):g} to {max(temperatures):g} C"],
            ["layers", "VL to VSS, VH to VL, VIN to VH", "1.5 V nominal, a third of VIN each"],
            ["layer floor", f"{measure.LOAD * 1e3:g} mA on one layer alone",
             f"≥ {bound(self.floor.row.low, 'V')}"],
            ["load mismatch", "on any one layer", f"up to {measure.LOAD * 1e3:g} mA"],
            ["layer decoupling", "outside the macro, each layer", f"{measure.LAYER_CAP * 1e9:g} nF"],
            ["CLK", "layer-1 levels, 100 Ω and 100 ps edges in the benches",
             f"{1e-6 / trim.PERIOD:g} MHz, running whenever the layers carry load"],
            ["REF1 to REF3", "above each layer's lower rail, through 1 kΩ", "0.75 V"],
            ["RST_N, EN", "layer-1 levels, through 1 kΩ in the benches", "asynchronous, active low"],
            ["TRIM1 to TRIM3", "each layer's levels", "static 4-bit code from the trim"],
        ])
        lines += ["", "Every figure is judged at the five corners below. Slow transistors are paired "
                      "with the lowest input and fast ones with the highest, each with both "
                      "directions of the passives.", ""]
        lines += table(["corner", "process", "input", "temperature", "resistors and capacitors"],
                       [[name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                         passives(corner)] for name, corner in corners.items()])
        return lines + [""]

    def characteristics(self):
        specification = [e for e in self.macro.entries if e.row.origin == LIMITS]
        own = [e for e in self.macro.entries if e.row.origin == CONFIG]
        lines = ["## 4. Electrical characteristics", "",
                 "The table below gives each row of the specification with its limit, its value "
                 "at the typical corner (tt), its worst value over the corners with the corner's "
                 "name, and its status in run S. Ranges run over mismatch samples and the three "
                 "rails. Stretch rows gate nothing.", ""]
        lines += entry_table(specification) + row_notes(specification)
        lines += ["", "The project's own rows follow with the same columns. Some of them run at "
                      "crossings of process, passives, supply and temperature outside the five "
                      "corners, which their worst values name.", ""]
        lines += entry_table(own)
        unmeasured = [e for e in self.macro.entries if not e.values]
        if unmeasured:
            lines += ["", "These rows have no figure in run S yet, for the reason that the run "
                          "printed:", ""]
            lines += [f"- `{e.row.name}`: {e.status.reason}" for e in unmeasured]
        return lines + [""]

    def trim_procedure(self):
        after = self.macro.entry("trim_threshold")
        level = trim.TARGET - trim.LSB / 2
        steps = math.ceil(math.log2(16))
        lines = ["## 5. Trim procedure", "",
                 "Each rail's threshold is trimmed once on the tester by a binary search on its "
                 "4-bit code, with the power stage disabled and every layer forced. The code is "
                 "then held on TRIM1 to TRIM3 at every temperature and supply.", "",
                 f"1. Set the temperature to {trim.TRIM_TEMP:g} C. Hold EN low, so that every "
                 "power switch is open, and RST_N high, since RST_N low holds CMP1 to CMP3 at 0.",
                 "2. Apply REF1 to REF3 at 0.75 V above each layer's lower rail, and run CLK at "
                 "layer-1 levels.",
                 f"3. Force VL, VH and VIN so that every layer is at {level:.3f} V, half an LSB "
                 f"({trim.LSB * 1e3:g} mV) below {trim.TARGET:.2f} V.",
                 "4. Start each rail with the codes 0 to 15 as its range. Apply the middle code of "
                 "each range, let at least two rising CLK edges pass once the code and the layers "
                 "have settled (the comparators evaluate on one, and gl_ctrl registers CMPk on "
                 "the next), and read CMPk. CMPk = 1 means "
                 "that the threshold lies above the forced level, so the code is kept as the top "
                 "of the range; CMPk = 0 moves the bottom of the range above the code. All three "
                 "rails are searched at once.",
                 f"5. After {steps} steps each range holds one code, the smallest whose threshold "
                 f"lies above {level:.3f} V. This centres the threshold within half an LSB of "
                 f"{trim.TARGET:.2f} V.",
                 "6. Write the codes to TRIM1 to TRIM3 and hold them static.", "",
                 "The trim bench runs this search on the extracted string, comparator and down "
                 f"shifter of every rail at {after.row.samples} mismatch samples, then measures "
                 "each threshold at the corner's temperature and supply. The threshold before "
                 f"trim is that of code {trim.MID_CODE}. The results are below, with the step "
                 "sizes of the string's own run.", ""]
        entries = [after] + [self.macro.entry(name) for name in
                   ("trim_before", "trim_range_up", "trim_range_down")]
        entries += [run.entry(name) for cell, run in self.cells for name in
                    ("trim_lsb_min", "trim_lsb_max") if cell == "gl_trim"]
        return lines + entry_table(entries) + [""]

    def power_up(self):
        lines = ["## 6. Power-up, reset and enable", "",
                 "At power-up RST_N must be held low until layer 1 has passed 1.2 V. While RST_N "
                 "is low every unit toggles every cycle, which balances the layers without the "
                 "comparators, and CMP1 to CMP3 read 0. At release the proactive group is full, "
                 f"and the loop sheds one unit after each run of {self.parameters['K_DOWN']} "
                 "cycles without a trip. RST_N can be pulled low again at any time, and the "
                 "ladder free-runs while it is low. CLK must run whenever the layers carry load.", "",
                 "EN low opens every power switch and clears the units' states. It is meant for "
                 "the trim only, with the tester forcing every layer, since the macro holds no "
                 "layer while EN is low.", "",
                 "The start-up bench ramps VIN from 0 in 1 µs with 0.1 mA on layer 1 and releases "
                 "RST_N 50 ns after layer 1 passes 1.2 V. The reset bench holds RST_N low for 1 µs "
                 "under 1 mA on layer 1. While the input still ramps at slow, cold transistors, "
                 "the shifters of the upper layers can lose edges. The last row below counts "
                 "those lost after the ramp. The figures of these benches are listed below.", ""]
        entries = [self.macro.entry(name) for name in
                   ("startup_settle", "startup_peak", "reset_peak", "reset_recover",
                    "reset_release_min", "chain_errors_power_up")]
        return lines + entry_table(entries) + [""]

    def timing(self):
        settle_ns = self.settle_ns
        lines = ["## 7. Timing of the controller", "",
                 f"The controller runs on CLK ({1e-6 / trim.PERIOD:g} MHz) on layer 1. The "
                 "comparators evaluate on the rising edge, and their held levels C1 to C3 "
                 "hold until just after the next one. gl_ctrl takes them at that next rising "
                 "edge straight into its next-state logic, so a trip switches the units there, "
                 "and registers them on the same edge as CMP1 to CMP3 for the host. "
                 f"A run of {self.parameters['K_UP']} trips adds a unit to "
                 f"the proactive group and a run of {self.parameters['K_DOWN']} cycles without a "
                 "trip removes one. A unit toggles at most once a cycle.", "",
                 "The clock reaches the comparators of layers 2 and 3 through up shifters, and "
                 "their decisions return through down shifters. One comparator delay and two "
                 f"shifter delays must therefore fit in the {settle_ns:g} ns after the rising "
                 "edge that the controller's constraints allow (`flow/gl_ctrl.sdc`); its "
                 "next-state logic has the rest of the cycle. The delays are listed below.", ""]
        entries = [self.macro.entry("cmp_delay")]
        entries += [run.entry("ls_delay_block") for cell, run in self.cells if cell == "gl_ls"]
        entries += [self.macro.entry("chain_delay")]
        lines += entry_table(entries) + row_notes(entries) + [""]
        flow = [e for e in self.macro.entries if e.row.bench == FLOW_BENCH]
        if flow:
            lines += ["The synthesised controller's timing after placement and routing, from its "
                      "OpenROAD flow, is listed below.", ""] + entry_table(flow)
        else:
            lines += ["The slack of the synthesised controller after placement and routing, at the "
                      "slow and fast corners with a 5 % derate, comes from its OpenROAD flow. The "
                      "figure is pending, because no row of the configuration takes a figure "
                      f"of the `{FLOW_BENCH}` bench yet."]
            if FLOW_BENCH in self.pending:
                lines += ["", f"`signoff/pending` holds it as `{FLOW_BENCH}`: "
                              f"\"{self.pending[FLOW_BENCH]}\""]
        return lines + [""]

    def noise(self):
        lines = ["## 8. Comparator noise", "",
                 "ngspice has no periodic noise analysis, and its devices are silent in a "
                 "transient run. The comparator's input-referred noise is therefore an estimate "
                 "from a `.noise` analysis of the comparator, and it is given as such.", ""]
        found = [e for e in self.macro.entries if NOISE_WORD in e.row.bench]
        if found:
            return lines + ["The estimate is listed below.", ""] + entry_table(found) + [""]
        return lines + ["The figure is pending, because the `.noise` bench of the comparator does "
                        "not exist yet.", ""]

    def layout(self, out_folder):
        lines = ["## 9. Layout of the core", "",
                 "The core is drawn in Magic, each cell in its own deep n-well so that one layout "
                 "serves every layer. The table below gives each drawn cell's area, its DRC and "
                 "LVS verdicts and the wiring capacitance of its C-only extraction.", ""]
        rows = []
        for cell, run in self.cells:
            checks = run.report["checks"]
            figures = run.report["figures"]
            try:
                area = figures[f"{cell}.area_um2"]
                wiring = figures[f"{cell}.wiring_fF"]
                verdicts = {name: checks[name] for name in ("drc", "lvs", "pex")}
            except KeyError as key:
                raise DatasheetError(f"{shown(run.folder)}/report.json: no {key}") from None
            texts = {}
            for name, check in verdicts.items():
                items = [item for item in check.get("items", []) if item.get("name") == cell]
                if len(items) != 1:
                    raise DatasheetError(f"{shown(run.folder)}/report.json: {name} has no item {cell}")
                state = "passed" if items[0].get("status") == "pass" else "FAILED"
                texts[name] = f"{state}, {items[0].get('text')}"
            rows.append([cell, f"{area:.0f} µm²", texts["drc"], texts["lvs"],
                         f"{wiring:.1f} fF of wiring", "extracted", run.key])
        lines += table(["cell", "area", "DRC", "LVS", "extraction", "netlist", "run"], rows)
        lines += ["", "Each cell's own rows, simulated on its extracted netlist at its "
                      "configuration's corners, are listed below.", ""]
        lines += entry_table([entry for cell, run in self.cells for entry in run.entries])
        lines += ["", "The pictures below are made by `make pictures` from the GDS that "
                      "`make build` writes.", ""]
        lines += [" ".join(f"![{cell}]({os.path.relpath(path, out_folder)})"
                           for cell, path in self.pictures.items()), ""]
        return lines

    def plots(self, out_folder, plot_folder, written):
        relative = os.path.relpath(plot_folder, out_folder)
        lines = ["## 10. Plots", ""]

        # thresholds before and after trim
        after, before = self.macro.entry("trim_threshold"), self.macro.entry("trim_before")
        plot_trim(before.values, after.values, after.row, os.path.join(written, PLOTS[0]))
        corners = sorted({v.corner for v in after.values})
        lines += [f"Figure 1 shows the thresholds of every rail before trim and after it, "
                  f"{len(after.values)} values after and {len(before.values)} before over "
                  f"{len(corners)} corners and their mismatch samples (run {after.run}, "
                  f"{after.tag}). The dashed lines are the limits. The run's values.csv keeps one "
                  "of two equal values of a sample, so a few rails are counted once for two.", "",
                  f"![Figure 1: thresholds before and after trim]({relative}/{PLOTS[0]})", ""]

        # layer 1 under load
        plot_layer1(self.traces, self.floor.row, os.path.join(written, PLOTS[1]))
        lines += [f"Figure 2 shows layer 1 with {measure.LOAD * 1e3:g} mA on layer 1 alone from "
                  f"charged layers, at tt and at {self.trace_corners[-1]}, the worst corner of "
                  f"`l1_min` (run {self.floor.run}, {self.floor.tag}, bench load1).", "",
                  f"![Figure 2: layer 1 under load]({relative}/{PLOTS[1]})", ""]

        # model records
        if self.efficiency is None:
            lines += ["Figures 3 and 4, the efficiency over load mixes and the histogram of layer "
                      "voltages over long load steps, come from the model's records "
                      "(`doc/model/efficiency.csv` and `doc/model/histogram.csv`). They are "
                      "pending, because the model is not built yet.", ""]
            return lines
        plot_efficiency(self.efficiency, os.path.join(written, PLOTS[2]))
        plot_load_steps(self.histogram, os.path.join(written, PLOTS[3]))
        record = self.efficiency
        lines += [f"Figure 3 shows the efficiency over {len({mix_name(r) for r in record.rows})} "
                  f"load mixes from the model (run {record.key}). The table gives the lowest "
                  "and highest efficiency over the mixes at each corner.", ""]
        rows = []
        for corner in sorted({r["corner"] for r in record.rows}):
            own = [r for r in record.rows if r["corner"] == corner]
            low = min(own, key=lambda r: r["eff_pct"])
            high = max(own, key=lambda r: r["eff_pct"])
            rows.append([corner, f"{low['eff_pct']:.1f} % at {mix_name(low)} mA",
                         f"{high['eff_pct']:.1f} % at {mix_name(high)} mA", "model", record.key])
        lines += table(["corner", "lowest", "highest", "netlist", "run"], rows)
        lines += ["", f"![Figure 3: efficiency over load mixes]({relative}/{PLOTS[2]})", ""]
        record = self.histogram
        lines += [f"Figure 4 is the histogram of each layer's voltage over long load steps, "
                  f"from the model (run {record.key}). The table gives each layer's lowest bin "
                  "that holds a count.", ""]
        rows = []
        for corner in sorted({r["corner"] for r in record.rows}):
            for layer in (1, 2, 3):
                held = [r for r in record.rows if r["corner"] == corner and r["layer"] == layer
                        and r["count"] > 0]
                if held:
                    low = min(held, key=lambda r: r["bin_low_v"])
                    rows.append([corner, f"layer {layer}",
                                 f"{low['bin_low_v']:.3f} to {low['bin_high_v']:.3f} V",
                                 str(sum(r["count"] for r in held)), "model", record.key])
        lines += table(["corner", "layer", "lowest bin", "counts", "netlist", "run"], rows)
        lines += ["", f"![Figure 4: layer voltages over load steps]({relative}/{PLOTS[3]})", ""]
        return lines

    def write(self, out, command):
        out_folder = os.path.dirname(os.path.abspath(out))
        plot_folder = os.path.join(out_folder, os.path.splitext(os.path.basename(out))[0])
        os.makedirs(out_folder, exist_ok=True)
        written = tempfile.mkdtemp(dir=out_folder, prefix=".datasheet-")
        try:
            lines = self.header(command)
            lines += self.description() + self.pins() + self.conditions() + self.characteristics()
            lines += self.trim_procedure() + self.power_up() + self.timing() + self.noise()
            lines += self.layout(out_folder)
            lines += self.plots(out_folder, plot_folder, written)
            while lines and not lines[-1]:
                lines.pop()
            os.makedirs(plot_folder, exist_ok=True)
            for name in PLOTS:
                made = os.path.join(written, name)
                if os.path.exists(made):
                    os.replace(made, os.path.join(plot_folder, name))
                elif os.path.exists(os.path.join(plot_folder, name)):
                    os.remove(os.path.join(plot_folder, name))
            with open(os.path.join(written, "datasheet.md"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
            os.replace(os.path.join(written, "datasheet.md"), out)
        finally:
            shutil.rmtree(written, ignore_errors=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet of the macro from its sign-off run.")
    parser.add_argument("--commit", required=True, help="commit that the sign-off run was made on")
    parser.add_argument("--build", default=project("build/signoff"), help="sign-off results")
    parser.add_argument("--model", default=project("doc/model"), help="folder of the model's records")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's records, which do not exist yet")
    parser.add_argument("--out", default=project("doc/datasheet.md"), help="datasheet to write")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = shlex.join(["python3", "tools/datasheet.py"] + argv)
    try:
        sheet = Sheet(options)
        sheet.write(options.out, command)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
