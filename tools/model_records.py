#!/usr/bin/env python3
# ============================================================================
# model_records.py    long model records: load mixes and load steps
# ============================================================================
"""Runs the model on records too long for the transistors.

    model_records.py --commit HASH --out doc/model CORNER=PARAMS [CORNER=PARAMS ...]

PARAMS is the params.txt that the model bench wrote at that corner.  Writes
efficiency.csv (every mix of 0 to 1 mA a layer, in quarter steps) and
histogram.csv (each layer's lowest level in every 10 ns cycle of a random
load-step record, in 5 mV bins).
"""

import argparse
import os
import random
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

MIX_STEPS = [0.0, 0.25e-3, 0.5e-3, 0.75e-3, 1e-3]
MIX_NS = 3000.0
RECORD_NS = 1.0e6
STEP_RANGE_NS = (20, 2000)
SEED = 2026
BIN_V = 0.005
BIN_RANGE = (1.20, 1.95)


def load_steps(seed):
    """Random steps of every layer's load, each 0 to 1 mA in 0.1 mA steps."""
    chooser = random.Random(seed)
    time, rows = 0.0, []
    while time < RECORD_NS:
        rows.append((time, *[1e-4 * chooser.randint(0, 10) for _ in range(3)]))
        time += chooser.randint(*STEP_RANGE_NS)
    return rows


def histogram(path):
    """Counts of each layer's cycle minima in BIN_V bins over BIN_RANGE."""
    bins = int(round((BIN_RANGE[1] - BIN_RANGE[0]) / BIN_V))
    counts = [[0] * bins for _ in range(3)]
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 5:
                raise ValueError("%s: line %d has %d fields" % (path, number, len(fields)))
            for layer in range(3):
                value = float(fields[1 + layer])
                index = int((value - BIN_RANGE[0]) // BIN_V)
                if not 0 <= index < bins:
                    raise ValueError("%s: layer %d at %.4f V lies outside the histogram" % (path, layer + 1, value))
                counts[layer][index] += 1
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    header = "# made by make model-records on commit %s\n" % args.commit

    efficiency = [header + "i1_ma,i2_ma,i3_ma,eff_pct,corner\n"]
    counts_rows = [header + "corner,layer,bin_low_v,bin_high_v,count\n"]
    with tempfile.TemporaryDirectory() as folder:
        binary = model.build(folder)
        for item in args.corners:
            corner, _, params = item.partition("=")
            if not os.path.exists(params):
                raise FileNotFoundError("%s: no parameters of corner %s" % (params, corner))
            with open(params) as source, open(os.path.join(folder, "params.txt"), "w") as target:
                target.write(source.read())

            for i1 in MIX_STEPS:
                for i2 in MIX_STEPS:
                    for i3 in MIX_STEPS:
                        if i1 == i2 == i3 == 0.0:
                            continue
                        figures = model.run_model(binary, folder, "mix", [(0, i1, i2, i3)], MIX_NS)
                        efficiency.append("%.2f,%.2f,%.2f,%.3f,%s\n"
                                          % (i1 * 1e3, i2 * 1e3, i3 * 1e3, figures["eff_pct"], corner))

            model.run_model(binary, folder, "steps", load_steps(SEED), RECORD_NS, cycles=True)
            counts = histogram(os.path.join(folder, "steps_cycles.txt"))
            for layer in range(3):
                for index, count in enumerate(counts[layer]):
                    low = BIN_RANGE[0] + index * BIN_V
                    counts_rows.append("%s,%d,%.3f,%.3f,%d\n" % (corner, layer + 1, low, low + BIN_V, count))
            print("%s: %d mixes, %d cycles of load steps" % (corner, len(MIX_STEPS) ** 3 - 1, sum(counts[0])))

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "efficiency.csv"), "w") as handle:
        handle.writelines(efficiency)
    with open(os.path.join(args.out, "histogram.csv"), "w") as handle:
        handle.writelines(counts_rows)
    plots(args.out, "make model-records on commit %s" % args.commit, efficiency[1:], counts_rows[1:])


def plots(folder, made_by, efficiency, counts_rows):
    """efficiency.png (against the mismatch) and histogram.png, each naming its run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    corners = []
    for line in efficiency:
        corner = line.strip().split(",")[4]
        if corner not in corners:
            corners.append(corner)
    for corner in corners:
        rows = [line.strip().split(",") for line in efficiency if line.strip().endswith("," + corner)]
        loads = [[float(value) for value in row[:3]] for row in rows]
        mismatch = [max(load) - min(load) for load in loads]
        axes.scatter(mismatch, [float(row[3]) for row in rows], s=10, label=corner)
    axes.set_xlabel("largest minus smallest layer load (mA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("model, every mix of 0 to 1 mA a layer\n" + made_by, fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "efficiency.png"))
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    groups = {}
    for line in counts_rows:
        corner, layer, low, high, count = line.strip().split(",")
        groups.setdefault((corner, layer), []).append((float(low), float(high), int(count)))
    for (corner, layer), bins in sorted(groups.items()):
        centres = [0.5 * (low + high) for low, high, _ in bins]
        axes.step(centres, [count for _, _, count in bins], where="mid", label="%s, layer %s" % (corner, layer))
    axes.set_yscale("log")
    axes.set_xlabel("lowest layer voltage in a 10 ns cycle (V)")
    axes.set_ylabel("cycles")
    axes.set_title("model, 1 ms of random load steps\n" + made_by, fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "histogram.png"))
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, ValueError, OSError) as error:
        print("model_records: %s" % error, file=sys.stderr)
        sys.exit(1)
