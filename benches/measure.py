# ============================================================================
# measure.py          waveform measurements of the macro benches
# ============================================================================
"""Figures of the whole-macro benches, read from ngspice `wrdata` files.

A waveform file has a header line of vector names (``set wr_vecnames``) and
one row of numbers a time point, with a single time column first
(``set wr_singlescale``).  Every figure is printed as ``name = number``.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file, by vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data (fewer than two rows under the header)")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"missing column '{name}'") from None


# ----------------------------------------------------------------------------
# Windows and averages
# ----------------------------------------------------------------------------

def window(time, value, start, stop):
    """Samples inside [start, stop], with the ends interpolated in."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g}..{stop:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges_t = np.array([start, stop])
    edges_v = np.interp(edges_t, time, value)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges_v[0]], value[inside], [edges_v[1]]))
    return t, v


def mean(time, value, start, stop):
    """Time-weighted mean over [start, stop] (unequal steps)."""
    t, v = window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def minimum(time, value, start, stop):
    return float(np.min(window(time, value, start, stop)[1]))


def maximum(time, value, start, stop):
    return float(np.max(window(time, value, start, stop)[1]))


def ripple(time, value, start, stop):
    """Peak-to-peak over [start, stop]."""
    v = window(time, value, start, stop)[1]
    return float(np.max(v) - np.min(v))


# ----------------------------------------------------------------------------
# Converter figures
# ----------------------------------------------------------------------------

def layers(waves):
    """Voltages of the three layers from the rail columns."""
    vss = column(waves, "v(vss)")
    vl = column(waves, "v(vl)")
    vh = column(waves, "v(vh)")
    vin = column(waves, "v(vin)")
    return [vl - vss, vh - vl, vin - vh]


def efficiency(waves, loads, layer_cap, start, stop):
    """Load energy over input energy, less the change of stored layer energy.

    loads: load current of each layer in A (a list of three).  The input
    current column is iin (positive into the macro's VIN pin).
    """
    time = column(waves, "time")
    vin_pin = column(waves, "v(vin)") - column(waves, "v(vss)")
    e_in = mean(time, vin_pin * column(waves, "iin"), start, stop) * (stop - start)

    e_load = 0.0
    e_stored = 0.0
    for voltage, current in zip(layers(waves), loads):
        e_load += mean(time, voltage * current, start, stop) * (stop - start)
        v0, v1 = np.interp([start, stop], time, voltage)
        e_stored += 0.5 * layer_cap * (v1 ** 2 - v0 ** 2)

    drawn = e_in - e_stored
    if drawn <= 0:
        raise MeasureError("input energy, less the stored change, is not positive")
    return e_load / drawn


def settle_time(time, voltages, level, after):
    """Time from `after` until every layer stays at or above `level`.

    Zero when no layer is below the level after `after`.  A layer still below
    at the end of the run has not settled, which is an error.
    """
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"settling start {after:g} s lies outside the run")
    last_below = None
    for voltage in voltages:
        below = (voltage < level) & (time >= after)
        if below[-1]:
            raise MeasureError(f"a layer is below {level} V at the end of the run")
        if np.any(below):
            index = np.nonzero(below)[0][-1]
            # upward crossing between this sample and the next
            t0, t1 = time[index], time[index + 1]
            v0, v1 = voltage[index], voltage[index + 1]
            crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            last_below = crossing if last_below is None else max(last_below, crossing)
    return 0.0 if last_below is None else max(0.0, last_below - after)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

LAYER_CAP = 1e-9
LOAD = 1e-3


def load1(waves, stop=3e-6):
    """Minimum over the run, ripple and efficiency over its second half."""
    time = column(waves, "time")
    figures = {}
    for number, voltage in enumerate(layers(waves), start=1):
        figures[f"l{number}_min_v"] = minimum(time, voltage, 0.0, stop)
        figures[f"l{number}_ripple_mv"] = 1e3 * ripple(time, voltage, stop / 2, stop)
    figures["eff_pct"] = 100 * efficiency(waves, [LOAD, 0, 0], LAYER_CAP, stop / 2, stop)
    return figures


def load1_short(waves):
    """The load1 figures of a 1.2 us run (the crossing sweep)."""
    return load1(waves, stop=1.2e-6)


def transitions(time, value, level, start, stop):
    """Count of crossings of `level` (either way) inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    high = value[inside] > level
    return int(np.sum(high[1:] != high[:-1]))


def controller(waves, start=1.5e-6, stop=3e-6, period=10e-9):
    """Unit toggles a cycle and proactive group size, from the logic's nets.

    The group size is the count of the free register's nets that are low
    (units in the group).
    """
    time = column(waves, "time")
    level = 0.5 * float(np.median(column(waves, "v(vl)")))
    cycles = round((stop - start) / period)
    toggles = sum(transitions(time, column(waves, f"v(xdut.st{unit})"), level, start, stop)
                  for unit in range(4))
    free = [f"v(xdut.xctrl.free_{unit})" for unit in range(4)]
    group = sum((column(waves, net) < level).astype(float) for net in free)
    return {
        "toggles_per_cycle": toggles / cycles,
        "group_mean": mean(time, group, start, stop),
        "group_max": float(np.max(window(time, group, start, stop)[1])),
    }


def startup(waves, ramp_end=1e-6):
    time = column(waves, "time")
    voltages = layers(waves)
    return {
        "settle_us": 1e6 * settle_time(time, voltages, 1.32, ramp_end),
        "peak_v": max(float(np.max(v)) for v in voltages),
    }


def alone(waves, switch=0.8e-6, stop=1.6e-6):
    """Layer 2 loaded alone until `switch`, then layer 3 alone until `stop`."""
    time = column(waves, "time")
    voltages = layers(waves)
    return {
        "l2_min_v": minimum(time, voltages[1], 0.0, switch),
        "l3_min_v": minimum(time, voltages[2], switch, stop),
    }


def reset(waves, release=1.3e-6, stop=2e-6):
    """RST_N low up to `release` with 1 mA on layer 1, then the loop again."""
    time = column(waves, "time")
    voltages = layers(waves)
    return {
        "rst_peak_v": max(float(np.max(v)) for v in voltages),
        "rst_settle_us": 1e6 * settle_time(time, voltages, 1.32, release),
        "rst_release_min_v": minimum(time, voltages[0], release, stop),
    }


def run_post(program, file_name, figures_of, number_format="{:.6g}"):
    """Reads FILE_NAME from $SIGNOFF_DIR, prints the figures, returns the exit code."""
    try:
        path = os.path.join(os.environ["SIGNOFF_DIR"], file_name)
        figures = figures_of(read_wrdata(path))
    except (MeasureError, KeyError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = " + number_format.format(value))
    return 0


BENCHES = {"load1": load1, "load1_short": load1_short, "startup": startup, "alone": alone, "reset": reset,
           "controller": controller}


def main(argv):
    if len(argv) < 3 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} FILE [FILE ...]", file=sys.stderr)
        return 2
    figures = {}
    try:
        for number, path in enumerate(argv[2:]):
            if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
                path = os.path.join(os.environ["SIGNOFF_DIR"], path)
            # a second file of the same bench carries the controller's nets
            figures.update((BENCHES[argv[1]] if number == 0 else controller)(read_wrdata(path)))
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
