#!/usr/bin/env python3
# ============================================================================
# run_table.py        wall time of each bench run of a sign-off
# ============================================================================
"""Prints, for every bench and corner under OUT/spec, the number of runs and
their wall time on one core, from the first and last file times of each run
folder.  OUT is a signoff output folder such as build/signoff/glass_ladder."""

import os
import sys


def run_minutes(folder):
    times = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no run time")
    return (max(times) - min(times)) / 60


def table(out):
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{spec} does not exist")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        corners = {}
        for run in sorted(os.listdir(path)):
            corner = run.split("_sample_")[0]
            corners.setdefault(corner, []).append(run_minutes(os.path.join(path, run)))
        for corner, minutes in corners.items():
            rows.append((bench, corner, len(minutes), max(minutes), sum(minutes)))
    if not rows:
        raise ValueError(f"{spec} holds no runs")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: run_table.py OUT", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except (OSError, ValueError) as error:
        print(f"run_table.py: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'corner':<8} {'runs':>4} {'longest min':>11} {'core min':>9}")
    for bench, corner, runs, longest, total in rows:
        print(f"{bench:<12} {corner:<8} {runs:>4} {longest:>11.1f} {total:>9.1f}")
    print(f"{'all':<12} {'':<8} {sum(r[2] for r in rows):>4} {'':>11} {sum(r[4] for r in rows):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
