#!/usr/bin/env python3
# ============================================================================
# dr4_ramp_post.py    trip error of the comparator on layer ramps
# ============================================================================
"""Reads dr4.dat: three layers ramped through the threshold (a, b, c), each
with its tap, comparator output and comparator-side reference.  The DC
threshold of a rail is 0.75 V over its tap ratio at the start; the trip is the
layer voltage at the clock edge whose decision first shows the crossing.  The
error is what lies beyond one sample period of layer travel."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, run_post  # noqa: E402

VREF = 0.75
PERIOD = 10e-9
SETTLE = 100e-9
RAMPS = [("a", -0.7e6, "rise"), ("b", -0.1e6, "rise"), ("c", 0.7e6, "fall")]


def rising_edges(time, clock, level):
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_trip(waves, name, slope, sense, edges):
    time = column(waves, "time")
    layer = column(waves, f"v(vh{name})")
    tap = column(waves, f"v(tap{name})")
    decision = column(waves, f"v(q{name})")
    reference = column(waves, f"v(xc{name}.inpi)")

    ratio = tap[0] / layer[0]
    threshold = VREF / ratio
    track = 0.0
    trip = None
    previous = None
    for edge in edges:
        if edge < SETTLE or edge + PERIOD > time[-1]:
            continue
        before = edge - 50e-12
        v_layer = np.interp(before, time, layer)
        v_input = np.interp(before, time, tap) - np.interp(before, time, reference)
        track = max(track, abs(v_input - (ratio * v_layer - VREF)) / ratio)
        below = np.interp(edge + PERIOD - 1e-9, time, decision) > 0.5 * v_layer
        if previous is not None and trip is None:
            if (sense == "rise" and below and not previous) or (sense == "fall" and previous and not below):
                trip = v_layer
        previous = below
    if trip is None:
        raise MeasureError(f"ramp {name}: no trip found")

    beyond = (threshold - trip) if slope < 0 else (trip - threshold)
    step = abs(slope) * PERIOD
    excess = beyond - step if beyond > step else min(beyond, 0.0)
    return {
        f"dr4_{name}_threshold_v": threshold,
        f"dr4_{name}_trip_v": trip,
        f"dr4_{name}_past_threshold_mv": 1e3 * beyond,
        f"dr4_{name}_input_error_mv": 1e3 * track,
        f"dr4_{name}_err_mv": 1e3 * abs(excess),
    }


def ramps(waves):
    edges = rising_edges(column(waves, "time"), column(waves, "v(clk)"), 0.7)
    figures = {}
    for name, slope, sense in RAMPS:
        figures.update(ramp_trip(waves, name, slope, sense, edges))
    figures["dr4_err_mv"] = max(figures[f"dr4_{name}_err_mv"] for name, _, _ in RAMPS)
    return figures


if __name__ == "__main__":
    sys.exit(run_post("dr4_ramp_post", "dr4.dat", ramps, "{:.5g}"))
