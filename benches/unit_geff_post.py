#!/usr/bin/env python3
# ============================================================================
# unit_geff_post.py     ladder conductance, layer 1 and efficiency
# ============================================================================
"""Reads unit_geff.dat in $SIGNOFF_DIR and prints the figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402
from unit_energy_post import integrate  # noqa: E402

WINDOW = (0.9e-6, 1.2e-6)
LOAD = 1e-3
MISMATCH = 0.5556e-3
ON_VOLTS = 0.3

BRIDGES = [
    ("xa0", "v(vl)", None), ("xb0", "v(vl)", None),
    ("xa1", "v(vh)", "v(vl)"), ("xb1", "v(vh)", "v(vl)"),
    ("xa2", "v(vin)", "v(vh)"), ("xb2", "v(vin)", "v(vh)"),
]


def overlap(data, start, stop):
    """Longest time (s) that both switches of one half-bridge of unit 0 are on."""
    time = data["time"]
    worst = 0.0
    for name, upper, lower in BRIDGES:
        vlo = data[lower] if lower else 0.0 * time
        n_on = data["v(xunit0.%s.gn)" % name] - vlo > ON_VOLTS
        p_on = data[upper] - data["v(xunit0.%s.gp)" % name] > ON_VOLTS
        if not np.any(n_on) or not np.any(p_on):
            raise ValueError("%s: a switch never turns on" % name)
        both = (n_on & p_on).astype(float)
        worst = max(worst, integrate(time, both, start, stop))
    return worst


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "unit_geff.dat"))
    time = data["time"]
    start, stop = WINDOW
    span = stop - start

    vin = integrate(time, data["v(vin)"], start, stop) / span
    layer1 = integrate(time, data["v(vl)"], start, stop) / span
    drop = vin / 3 - layer1
    if drop <= 0:
        raise ValueError("layer 1 is not below VIN/3: %.4f V" % drop)

    p_in = integrate(time, data["v(vsrc)"] * data["iin"], start, stop) / span
    p_load = layer1 * LOAD
    if p_in <= p_load:
        raise ValueError("input power %.3f mW below the load's %.3f mW: the rail currents do not add up"
                         % (p_in * 1e3, p_load * 1e3))

    print("g_eff_ms = %.4f" % (MISMATCH / drop * 1e3))
    print("l1_v = %.4f" % layer1)
    print("l2_v = %.4f" % (integrate(time, data["v(vh)"] - data["v(vl)"], start, stop) / span))
    print("l3_v = %.4f" % (integrate(time, data["v(vin)"] - data["v(vh)"], start, stop) / span))
    print("p_in_mw = %.4f" % (p_in * 1e3))
    print("eff_pct = %.3f" % (100 * p_load / p_in))
    print("hb_overlap_ns = %.4f" % (overlap(data, start, stop) * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print("unit_geff_post: %s" % error, file=sys.stderr)
        sys.exit(1)
