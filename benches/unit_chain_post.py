#!/usr/bin/env python3
# ============================================================================
# unit_chain_post.py    shifter states, delays, skew, dead time and overlap
# ============================================================================
"""Reads the two unit_chain passes in $SIGNOFF_DIR and prints the figures.

Every edge of a phase line must reach the three shifters of that line, each
output crossing half its layer in the same direction within EDGE_WINDOW; an
edge that does not arrive, or an output crossing with no edge behind it, is
an error.  An output may cross up to EARLY before its line does: a shifter
can flip on the first part of a slow edge, a negative delay."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402
from unit_energy_post import bridge_overlap, crossings, gaps  # noqa: E402

START = 20e-9
EDGE_WINDOW = 3e-9
EARLY = 0.5e-9

# shifter outputs of each line: (column, lower rail, upper rail)
SHIFTERS = {
    "v(p)": [("v(p1)", None, "v(vl)"), ("v(p2)", "v(vl)", "v(vh)"), ("v(p3)", "v(vh)", "v(vin)")],
    "v(q)": [("v(q1)", None, "v(vl)"), ("v(q2)", "v(vl)", "v(vh)"), ("v(q3)", "v(vh)", "v(vin)")],
}


def share(data, name, lower, upper):
    """A node's voltage as a share of its layer."""
    low = data[lower] if lower else 0.0 * data["time"]
    return (data[name] - low) / (data[upper] - low)


def edges(time, values, stop, start=START):
    """Half-level crossings after start: (time, rising) pairs, in order."""
    found = [(t, True) for t in crossings(time, values, 0.5, True)]
    found += [(t, False) for t in crossings(time, values, 0.5, False)]
    return sorted(e for e in found if start < e[0] < stop)


def chain(data, start=START):
    """Errors, delays and per-edge skew of the six shifters after start."""
    time = data["time"]
    stop = time[-1] - EDGE_WINDOW
    errors, delays, skews = 0, [], []
    for line, outputs in SHIFTERS.items():
        line_share = share(data, line, None, "v(vl)")
        line_edges = edges(time, line_share, stop, start)
        # an output may still answer an edge of the last window before start
        before = edges(time, line_share, start, start - EDGE_WINDOW)
        if len(line_edges) < 6:
            raise MeasureError("%s: only %d edges after %g s" % (line, len(line_edges), start))
        per_edge = [[] for _ in line_edges]
        for name, lower, upper in outputs:
            out_edges = edges(time, share(data, name, lower, upper), time[-1], start)
            used = set()
            for index, (when, rising) in enumerate(line_edges):
                match = [k for k, (t, r) in enumerate(out_edges)
                         if r == rising and when - EARLY <= t <= when + EDGE_WINDOW and k not in used]
                if not match:
                    errors += 1
                    continue
                used.add(match[0])
                per_edge[index].append(out_edges[match[0]][0] - when)
            errors += sum(1 for k, (t, r) in enumerate(out_edges)
                          if k not in used and t < stop
                          and not any(r == r0 and t0 - EARLY <= t <= t0 + EDGE_WINDOW for t0, r0 in before))
        for found in per_edge:
            delays += found
            if len(found) > 1:
                skews.append(max(found) - min(found))
    return errors, delays, skews


def dead_times(data):
    time = data["time"]
    p = share(data, "v(p)", None, "v(vl)")
    q = share(data, "v(q)", None, "v(vl)")
    stop = time[-1]
    return gaps(time, p, q, 0.5, START, stop) + gaps(time, q, p, 0.5, START, stop)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    nominal = read_wrdata(os.path.join(folder, "unit_chain_nom.dat"))
    low = read_wrdata(os.path.join(folder, "unit_chain_low.dat"))

    errors, delays, skews = chain(nominal)
    errors_low, _, _ = chain(low)
    print("ls_errors = %d" % errors)
    print("ls_errors_low = %d" % errors_low)
    if not delays or not skews:
        raise MeasureError("no shifter edge reached its output")
    dead = dead_times(nominal)
    if len(dead) < 6:
        raise MeasureError("only %d phase changes" % len(dead))

    skew = max(skews)
    print("ls_delay_ns = %.4f" % (max(delays) * 1e9))
    print("ls_skew_ns = %.4f" % (skew * 1e9))
    print("dead_min_ns = %.4f" % (min(dead) * 1e9))
    print("dead_skew_ratio = %.3f" % (min(dead) / max(skew, 1e-12)))

    # a bridge whose switches never move has no gap to measure: no figure
    gap = min(bridge_overlap(data, START, data["time"][-1]) for data in (nominal, low))
    print("hb_gap_min_ns = %.4f" % (gap * 1e9))
    print("hb_overlap_ns = %.4f" % (max(0.0, -gap) * 1e9))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print("unit_chain_post: %s" % error, file=sys.stderr)
        sys.exit(1)
