#!/usr/bin/env python3
# ============================================================================
# unit_energy_post.py   unit toggle energy, dead time, switch overlap
# ============================================================================
"""Reads the unit_energy runs in $SIGNOFF_DIR and prints the figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, mean, read_wrdata  # noqa: E402

WINDOW = (45e-9, 205e-9)
TOGGLES = 16
ON_VOLTS = 0.3
IDLE_LIMIT = 20e-6

# rails of each half-bridge: (gate prefix, upper rail, lower rail)
BRIDGES = [
    ("xa0", "v(vl)", None), ("xb0", "v(vl)", None),
    ("xa1", "v(vh)", "v(vl)"), ("xb1", "v(vh)", "v(vl)"),
    ("xa2", "v(vin)", "v(vh)"), ("xb2", "v(vin)", "v(vh)"),
]


def integrate(time, values, start, stop):
    """Integral of values over [start, stop], edges interpolated."""
    return mean(time, values, start, stop) * (stop - start)


def power(data, pairs):
    """Power drawn from the sources named in pairs of (voltage, current).

    A voltage may be a difference of two columns, written "v(a)-v(b)"."""
    total = 0.0
    for voltage, current in pairs:
        upper, _, lower = voltage.partition("-")
        level = data[upper] - (data[lower] if lower else 0.0)
        total = total - level * data[current]
    return total


def crossings(time, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gaps(time, off_signal, on_signal, level, start, stop):
    """For each fall of off_signal in the window, time to the next rise of on_signal."""
    falls = crossings(time, off_signal, level, False)
    rises = crossings(time, on_signal, level, True)
    result = []
    for fall in falls[(falls > start) & (falls < stop)]:
        later = rises[rises > fall - 5e-9]
        if len(later):
            result.append(later[0] - fall)
    return result


def bridge_overlap(data, start, stop):
    """Worst gap (s) between one switch of a half-bridge going off and the other going on.

    A switch counts as on while its gate overdrive past its source exceeds ON_VOLTS.
    A negative gap is an overlap (both on)."""
    time = data["time"]
    worst = None
    for name, upper, lower in BRIDGES:
        vlo = data[lower] if lower else 0.0 * time
        n_on = data["v(xunit.%s.gn)" % name] - vlo
        p_on = data[upper] - data["v(xunit.%s.gp)" % name]
        found = gaps(time, n_on, p_on, ON_VOLTS, start, stop) + gaps(time, p_on, n_on, ON_VOLTS, start, stop)
        both = (n_on > ON_VOLTS) & (p_on > ON_VOLTS)
        if np.any(both[(time > start) & (time < stop)]):
            found.append(-integrate(time, both.astype(float), start, stop))
        if not found:
            raise ValueError("%s: no switch transition in the window" % name)
        worst = min(found) if worst is None else min(worst, min(found))
    return worst


def main():
    folder = os.environ["SIGNOFF_DIR"]
    run = read_wrdata(os.path.join(folder, "unit_energy_run.dat"))
    idle = read_wrdata(os.path.join(folder, "unit_energy_idle.dat"))

    # control currents come through ammeters from the rails and return to the
    # layer's lower rail, so each is charged at its layer's voltage and taken
    # out of the rails' total, which leaves the switches
    rails = [("v(vin)", "i(vvin)"), ("v(vh)", "i(vvh)"), ("v(vl)", "i(vvl)")]
    phase = [("v(vl)", "i(vph)")]
    shift = [("v(vl)", "i(vls1)"), ("v(vh)-v(vl)", "i(vls2)"), ("v(vin)-v(vh)", "i(vls3)")]
    logic = [("v(vl)", "i(vlog)")]
    start, stop = WINDOW
    middle = 0.5 * (start + stop)

    # static power comes out; a large one means rail currents that do not add up
    def idle_energy(pairs, lo=start, hi=stop):
        return integrate(idle["time"], power(idle, pairs), lo, hi)

    static = idle_energy(rails) / (stop - start)
    switch_static = (idle_energy(rails) - idle_energy(phase) - idle_energy(shift)
                     - idle_energy(logic)) / (stop - start)
    if abs(switch_static) > IDLE_LIMIT:
        raise ValueError("idle power of the switches %.1f uW: the rail currents do not add up (round-off "
                         "of a pOhm series resistance, as in the kit's diode_pw2dn)" % (switch_static * 1e6))

    def energy(pairs, lo=start, hi=stop):
        return integrate(run["time"], power(run, pairs), lo, hi) - idle_energy(pairs, lo, hi)

    e_switch = (energy(rails) - energy(phase) - energy(shift) - energy(logic)) / TOGGLES
    e_phase = energy(phase) / TOGGLES
    e_shift = energy(shift) / TOGGLES
    first = (energy(rails, start, middle) - energy(logic, start, middle)) / (TOGGLES / 2)
    second = (energy(rails, middle, stop) - energy(logic, middle, stop)) / (TOGGLES / 2)

    # dead time at the phase outputs, both orders
    level = 0.5 * float(np.mean(run["v(vl)"]))
    dead = (gaps(run["time"], run["v(p)"], run["v(q)"], level, start, stop)
            + gaps(run["time"], run["v(q)"], run["v(p)"], level, start, stop))
    if len(dead) < TOGGLES:
        raise ValueError("only %d phase changes in the window" % len(dead))

    gap = bridge_overlap(run, start, stop)

    print("e_unit_pj = %.4f" % ((e_switch + e_phase + e_shift) * 1e12))
    print("e_switch_pj = %.4f" % (e_switch * 1e12))
    print("e_phase_pj = %.4f" % (e_phase * 1e12))
    print("e_shift_pj = %.4f" % (e_shift * 1e12))
    print("e_halves_diff_pj = %.4f" % (abs(first - second) * 1e12))
    print("idle_uw = %.3f" % (static * 1e6))
    print("dead_min_ns = %.4f" % (min(dead) * 1e9))
    print("dead_max_ns = %.4f" % (max(dead) * 1e9))
    print("hb_gap_min_ns = %.4f" % (gap * 1e9))
    print("hb_overlap_ns = %.4f" % (max(0.0, -gap) * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print("unit_energy_post: %s" % error, file=sys.stderr)
        sys.exit(1)
