#!/usr/bin/env python3
# ============================================================================
# unit_powerup_post.py  shifter edges lost or added during power-up
# ============================================================================
"""Reads unit_powerup.dat in $SIGNOFF_DIR and prints the shifter errors by
the same rule as unit_chain (every edge of a phase line must reach the three
shifters of that line within the edge window, and no output may cross
without an edge behind it), with layer 1 at 1.1 V: once the input has
stopped rising (ls_errors_powerup, the row), and while it still rises
(ls_errors_ramp, printed).  During the ramp the upper layers move up under
the shifters' coupling capacitors, which pulls their bias node down; the
shifters work again once the bias has recovered."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402
from unit_chain_post import EDGE_WINDOW, chain  # noqa: E402

# layer 1 reaches 1.1 V at 0.767 us, the unit leaves reset at 0.75 us and
# the input stops rising at 1 us
RAMP_START = 0.8e-6
RAMP_END = 1.0e-6


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "unit_powerup.dat"))
    # the rails start at 0, where a share of a layer has no value
    powered = data["time"] > RAMP_START / 2
    data = {name: values[powered] for name, values in data.items()}
    errors, delays, _ = chain(data, RAMP_END)
    if not delays:
        raise MeasureError("no shifter edge reached its output")
    ramp = data["time"] < RAMP_END + EDGE_WINDOW
    errors_ramp, _, _ = chain({name: values[ramp] for name, values in data.items()}, RAMP_START)
    print("ls_errors_powerup = %d" % errors)
    print("ls_delay_powerup_ns = %.4f" % (max(delays) * 1e9))
    print("ls_errors_ramp = %d" % errors_ramp)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print("unit_powerup_post: %s" % error, file=sys.stderr)
        sys.exit(1)
