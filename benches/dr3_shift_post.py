#!/usr/bin/env python3
# ============================================================================
# dr3_shift_post.py   held output against the comparator latch
# ============================================================================
"""Compares the layer-1 held level CMP2 with the comparator-side latch Q2 at
every falling clock edge after START, and prints the count of differences."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, run_post  # noqa: E402

START = 30e-9
MIN_SAMPLES = 50


def falling_edges(time, clock, level):
    above = clock > level
    index = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    return index


def held_level(waves):
    time = column(waves, "time")
    clock = column(waves, "v(clk)")
    vl = column(waves, "v(vl)")
    vh = column(waves, "v(vh)")
    q2 = column(waves, "v(q2)")
    cmp2 = column(waves, "v(cmp2)")

    samples = [i for i in falling_edges(time, clock, 0.5 * np.max(vl)) if time[i] >= START]
    if len(samples) < MIN_SAMPLES:
        raise MeasureError(f"only {len(samples)} sampling instants found")
    layer_side = q2[samples] - vl[samples] > 0.5 * (vh[samples] - vl[samples])
    held = cmp2[samples] > 0.5 * vl[samples]
    return {
        "dr3_samples": len(samples),
        "dr3_trips": int(np.sum(layer_side)),
        "dr3_mismatches": int(np.sum(layer_side != held)),
    }


if __name__ == "__main__":
    sys.exit(run_post("dr3_shift_post", "dr3.dat", held_level, "{}"))
