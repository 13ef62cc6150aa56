#!/usr/bin/env python3
# ============================================================================
# trim_table.py       trim codes and thresholds of signoff's trim runs
# ============================================================================
"""Prints the trim results that `signoff sim` left in RUNS, the folder of the
trim bench's runs (build/signoff/glass_ladder.trim/spec/trim after make trim).

    trim_table.py sample RUNS CORNERS --seed S            one sample a corner
    trim_table.py spread RUNS CORNERS --seed S --samples N

sample prints the first sample that `--seed S` draws, rail by rail; spread
prints, for each corner and rail, the codes taken and the thresholds before
and after trim over the N samples of that draw.  CORNERS is a comma list.
Every run asked for must be there with all of its figures, or nothing is
printed and the exit code is 1."""

import argparse
import math
import os
import re
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim  # noqa: E402

RAILS = (1, 2, 3)
CODES = range(16)


# ----------------------------------------------------------------------------
# Sample numbers
# ----------------------------------------------------------------------------
def samples_of(seed, count):
    """The ngspice seeds of the first count samples that signoff's --seed draws."""
    # signoff numbers the samples of --seed S from S * 10000 + 1 (S modulo
    # 100000); each run's header is checked against this below
    first = abs(seed) % 100_000 * 10_000 + 1
    return list(range(first, first + count))


# ----------------------------------------------------------------------------
# One run: its header and its figures
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, folder):
        self.folder = folder
        self.corner, self.sample, self.temp = read_header(os.path.join(folder, "header.spice"))

    def read(self):
        self.codes, self.before, self.after, self.unsettled = read_figures(os.path.join(self.folder, "command.log"))
        return self


def read_header(path):
    """Corner, sample and temperature of a run from the header that signoff wrote."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    title = re.fullmatch(r"\* (\w+)(?: \w+=\S+)* sample (\d+)", lines[0].strip())
    if not title:
        raise ValueError(f"{path}: first line {lines[0]!r} names no corner and mismatch sample")
    seeds = [int(m[1]) for m in (re.match(r"\.option seed=(\d+)\b", line) for line in lines) if m]
    temps = [m[1] for m in (re.fullmatch(r"\.temp\s+(\S+)", line.strip()) for line in lines) if m]
    if seeds != [int(title[2])]:
        raise ValueError(f"{path}: sample {title[2]} but .option seed lines {seeds}")
    if len(temps) != 1:
        raise ValueError(f"{path}: {len(temps)} .temp lines, not one")
    return title[1], int(title[2]), float(temps[0])


def read_figures(path):
    """Codes, thresholds before and after trim (rails 1 to 3) and unsettled reads of trim.py's output."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a figure: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match[1]} is {match[2]}")
        found.setdefault(match[1], []).append(value)

    # trim.py prints the rails' thresholds in rail order under one name each
    counts = {f"code_rail{rail}": 1 for rail in RAILS} | {"thr_before_v": 3, "thr_after_v": 3,
                                                          "steps": 1, "unsettled_reads": 1}
    for name, count in counts.items():
        if len(found.get(name, [])) != count:
            raise ValueError(f"{path}: {len(found.get(name, []))} values of {name}, not {count}")
    if unknown := sorted(set(found) - set(counts)):
        raise ValueError(f"{path}: unknown figure {unknown[0]}")
    codes = [found[f"code_rail{rail}"][0] for rail in RAILS]
    if any(code not in CODES for code in codes):
        raise ValueError(f"{path}: code outside 0 to 15 in {codes}")
    unsettled = found["unsettled_reads"][0]
    if unsettled < 0 or unsettled != int(unsettled):
        raise ValueError(f"{path}: unsettled_reads is {unsettled}")
    return [int(code) for code in codes], found["thr_before_v"], found["thr_after_v"], int(unsettled)


# ----------------------------------------------------------------------------
# The runs asked for
# ----------------------------------------------------------------------------
def collect(runs, corners, samples):
    """{(corner, sample): Run} read in full, for every corner and sample asked for."""
    if not os.path.isdir(runs):
        raise ValueError(f"{runs} is not a folder")
    known = {}
    for name in sorted(os.listdir(runs)):
        folder = os.path.join(runs, name)
        if not os.path.isdir(folder):
            continue
        run = Run(folder)
        if (run.corner, run.sample) in known:
            raise ValueError(f"{folder} and {known[run.corner, run.sample].folder} are both {run.corner} sample {run.sample}")
        known[run.corner, run.sample] = run
    wanted = {}
    for corner in corners:
        for sample in samples:
            if (corner, sample) not in known:
                raise ValueError(f"{runs} holds no run of {corner} sample {sample}")
            wanted[corner, sample] = known[corner, sample].read()
    temps = sorted({run.temp for run in wanted.values()})
    if len(temps) != 1:
        raise ValueError(f"the runs were made at {', '.join('%g C' % t for t in temps)}, not one temperature")
    return wanted, temps[0]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def millivolts(volts):
    return "%+.1f" % ((volts - trim.TARGET) * 1e3)


def sample_table(runs, corners, seed):
    sample = samples_of(seed, 1)[0]
    found, temp = collect(runs, corners, [sample])
    lines = [f"Mismatch sample {sample} (the first that --seed {seed} draws): trim at {trim.TRIM_TEMP:g} C, "
             f"thresholds at {temp:g} C.",
             f"A threshold is the forced layer voltage below which the rail's comparator trips; "
             f"before trim is code {trim.MID_CODE}, errors are from {trim.TARGET:.2f} V.",
             "",
             f"{'':<18} {'threshold':^19}  {'error':^19}",
             f"{'corner':<8} {'rail':>4} {'code':>4}  {'before V':>9} {'after V':>9}  {'before mV':>9} {'after mV':>9}"]
    for corner in corners:
        run = found[corner, sample]
        for index, rail in enumerate(RAILS):
            before, after = run.before[index], run.after[index]
            lines.append(f"{corner:<8} {rail:>4} {run.codes[index]:>4}  {before:>9.4f} {after:>9.4f}  "
                         f"{millivolts(before):>9} {millivolts(after):>9}")
    lines += notes(found)
    return lines


def spread_table(runs, corners, seed, count):
    if count < 2:
        raise ValueError("a spread needs 2 samples or more")
    samples = samples_of(seed, count)
    found, temp = collect(runs, corners, samples)
    lines = [f"{count} mismatch samples ({samples[0]} to {samples[-1]}, --seed {seed}): trim at {trim.TRIM_TEMP:g} C, "
             f"thresholds at {temp:g} C.",
             f"A threshold is the forced layer voltage below which the rail's comparator trips; "
             f"before trim is code {trim.MID_CODE}.",
             "Thresholds are given in V (min, mean, max) with their sample standard deviation in mV,",
             "and the codes used as code x samples.",
             "",
             f"{'':<13} {'threshold before trim':^29}  {'threshold after trim':^29}",
             f"{'corner':<8} {'rail':>4} {'min':>7} {'mean':>7} {'max':>7} {'sigma':>5}  "
             f"{'min':>7} {'mean':>7} {'max':>7} {'sigma':>5}  codes used"]
    for corner in corners:
        for index, rail in enumerate(RAILS):
            before = [found[corner, s].before[index] for s in samples]
            after = [found[corner, s].after[index] for s in samples]
            codes = [found[corner, s].codes[index] for s in samples]
            used = " ".join(f"{code}x{codes.count(code)}" for code in sorted(set(codes)))
            lines.append(f"{corner:<8} {rail:>4} {spread(before)}  {spread(after)}  {used}")
    lines += notes(found)
    return lines


def spread(values):
    return (f"{min(values):>7.4f} {statistics.mean(values):>7.4f} {max(values):>7.4f} "
            f"{statistics.stdev(values) * 1e3:>5.1f}")


def notes(found):
    """A line for each run with reads between levels, which trim.py takes as trips at the threshold."""
    lines = [f"{corner} sample {sample}: {run.unsettled} comparator reads between levels, taken as decisions at the threshold"
             for (corner, sample), run in found.items() if run.unsettled]
    return [""] + lines if lines else []


def main(argv):
    parser = argparse.ArgumentParser(prog="trim_table.py")
    parser.add_argument("mode", choices=("sample", "spread"))
    parser.add_argument("runs")
    parser.add_argument("corners")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--samples", type=int)
    args = parser.parse_args(argv[1:])
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise ValueError("no corner given")
        if args.mode == "sample":
            if args.samples is not None:
                raise ValueError("sample prints one sample and takes no --samples")
            lines = sample_table(args.runs, corners, args.seed)
        else:
            if args.samples is None:
                raise ValueError("spread needs --samples")
            lines = spread_table(args.runs, corners, args.seed, args.samples)
    except (OSError, ValueError) as error:
        print(f"trim_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
