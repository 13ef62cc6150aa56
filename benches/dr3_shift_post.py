#!/usr/bin/env python3
# ============================================================================
# dr3_shift_post.py   held output against the comparator latch
# ============================================================================
"""Compares the layer-1 held level CMP2 with the comparator-side latch Q2
2 ns before every rising clock edge after START, where the controller takes
the held level, and prints the count of differences.

gl_ctrl takes C1..C3 at the rising edge that ends their evaluation (its CMP
flip-flops directly, its state registers through the trip's gates, whose
delay static timing bounds against the 3.6 ns settle in flow/gl_ctrl.sdc),
so the held level must equal the decision from that settle until the edge.
It is read 2 ns before the rising crossing: the CMP flip-flop (dfrtp_1)'s
setup for a falling D with sharp edges is 0.11 ns in the kit's tt Liberty
(1.80 V, 25 C) and 1.58 ns in the ss one at layer 1's floor (1.28 V, -40 C).
The instant lies 4.4 ns after the 3.6 ns settle and 3 ns after the falling
edge, past the pulses that an undecided evaluation gives at that edge
(doc/failures/held-level-ss-cold.md: the down shifter reset within about
1.75 ns of it), which a read at the falling edge would not see.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, run_post  # noqa: E402

START = 30e-9
SETUP = 2e-9
MIN_SAMPLES = 50


def rising_edges(time, clock, level):
    """Instants where the clock rises through `level`, interpolated."""
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_level(waves):
    time = column(waves, "time")
    clock = column(waves, "v(clk)")
    vl = column(waves, "v(vl)")
    vh = column(waves, "v(vh)")
    q2 = column(waves, "v(q2)")
    cmp2 = column(waves, "v(cmp2)")

    samples = rising_edges(time, clock, 0.5 * np.max(vl)) - SETUP
    samples = samples[samples >= START]
    if len(samples) < MIN_SAMPLES:
        raise MeasureError(f"only {len(samples)} sampling instants found")

    def at(wave):
        return np.interp(samples, time, wave)

    layer_side = at(q2) - at(vl) > 0.5 * (at(vh) - at(vl))
    held = at(cmp2) > 0.5 * at(vl)
    return {
        "dr3_samples": len(samples),
        "dr3_trips": int(np.sum(layer_side)),
        "dr3_mismatches": int(np.sum(layer_side != held)),
    }


if __name__ == "__main__":
    sys.exit(run_post("dr3_shift_post", "dr3.dat", held_level, "{}"))
