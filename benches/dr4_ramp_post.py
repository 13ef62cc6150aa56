#!/usr/bin/env python3
# ============================================================================
# dr4_ramp_post.py    trip error of the comparator on layer ramps
# ============================================================================
"""Reads dr4.dat: three layers ramped through the threshold (a, b, c) and a
fourth (d) that falls so slowly that its trip is the circuit's DC threshold,
each with its tap, comparator output and comparator-side reference.  The trip
is the layer voltage at the clock edge whose decision first shows the
crossing; the DC threshold is d's trip plus half of its 0.3 mV sample of
travel.  The error of a ramp is how far its trip lies from the DC threshold
beyond one sample period of layer travel: a late trip counts beyond one
sample, an early one in full.  The threshold that the tap ratio gives (0.75 V
over the ratio) is printed too, and the comparator's static offset as the
difference of the two."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, run_post  # noqa: E402

VREF = 0.75
PERIOD = 10e-9
SETTLE = 1.2e-6
RAMPS = [("a", -0.7e6, "rise"), ("b", -0.1e6, "rise"), ("c", 0.7e6, "fall")]
DC_RAMP = ("d", -0.03e6, "rise")


def rising_edges(time, clock, level):
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_trip(waves, name, sense, edges):
    """Layer voltage at the first edge whose decision shows the crossing, and
    the largest distance of the comparator input from the ideal divider."""
    time = column(waves, "time")
    layer = column(waves, f"v(vh{name})")
    tap = column(waves, f"v(tap{name})")
    decision = column(waves, f"v(q{name})")
    reference = column(waves, f"v(xc{name}.inpi)")

    ratio = tap[0] / layer[0]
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
    return trip, ratio, track


def ramps(waves):
    edges = rising_edges(column(waves, "time"), column(waves, "v(clk)"), 0.7)
    name, slope, sense = DC_RAMP
    dc_trip, dc_ratio, _ = ramp_trip(waves, name, sense, edges)
    threshold = dc_trip + 0.5 * abs(slope) * PERIOD
    ideal = VREF / dc_ratio
    figures = {
        "dr4_dc_threshold_v": threshold,
        "dr4_ratio_threshold_v": ideal,
        "dr4_offset_mv": 1e3 * (threshold - ideal),
    }
    for name, slope, sense in RAMPS:
        trip, _, track = ramp_trip(waves, name, sense, edges)
        beyond = (threshold - trip) if slope < 0 else (trip - threshold)
        step = abs(slope) * PERIOD
        excess = beyond - step if beyond > step else min(beyond, 0.0)
        figures.update({
            f"dr4_{name}_trip_v": trip,
            f"dr4_{name}_past_threshold_mv": 1e3 * beyond,
            f"dr4_{name}_input_error_mv": 1e3 * track,
            f"dr4_{name}_err_mv": 1e3 * abs(excess),
        })
    figures["dr4_err_mv"] = max(figures[f"dr4_{name}_err_mv"] for name, _, _ in RAMPS)
    return figures


if __name__ == "__main__":
    sys.exit(run_post("dr4_ramp_post", "dr4.dat", ramps, "{:.5g}"))
