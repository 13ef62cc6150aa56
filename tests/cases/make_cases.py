# ============================================================================
# make_cases.py       writes the measurement test waveforms
# ============================================================================
"""Writes the waveform files of tests/cases/ (generated, committed with this
script).  Each file is in ngspice wrdata form with known figures, stated in
tests/test_measure.py."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def times(stop, points):
    # uneven steps, as a transient writes them
    grid = []
    t = 0.0
    step = stop / points
    index = 0
    while t < stop:
        grid.append(t)
        t += step * (0.5 if index % 3 == 0 else 1.25)
        index += 1
    grid.append(stop)
    return grid


def write(name, header, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


HEADER = ["time", "v(vss)", "v(vl)", "v(vh)", "v(vin)", "iin"]


# ----------------------------------------------------------------------------
# load1: sine ripple, one dip, constant input
# ----------------------------------------------------------------------------
# layer 1 = 1.40 V + 20 mV sin(2 pi 4 MHz t), with a dip to 1.35 V at 0.5 us;
# input 4.5 V at 0.5 mA; layers 2 and 3 at 1.55 V
def load1_sine():
    rows = []
    for t in times(3e-6, 3000):
        layer1 = 1.40 + 0.020 * math.sin(2 * math.pi * 4e6 * t)
        layer1 -= 0.070 * max(0.0, 1 - abs(t - 0.5e-6) / 0.1e-6)
        rows.append([t, 0.0, layer1, layer1 + 1.55, 4.5, 0.5e-3])
    write("load1_sine.dat", HEADER, rows)


# layer 1 rises 1.40 -> 1.45 V over the window, so the stored energy grows;
# the rails are lifted 0.2 V above ground to catch a missing VSS term
def load1_ramp():
    rows = []
    for t in times(3e-6, 3000):
        layer1 = 1.40 + 0.05 * min(max((t - 1.5e-6) / 1.5e-6, 0.0), 1.0)
        rows.append([t, 0.2, 0.2 + layer1, 1.7 + layer1, 4.7, 0.5e-3])
    write("load1_ramp.dat", HEADER, rows)


# ----------------------------------------------------------------------------
# startup: layers cross 1.32 V for the last time at known instants
# ----------------------------------------------------------------------------
def startup(name, last_cross, peak_layer):
    rows = []
    for t in times(2.7e-6, 1350):
        volts = []
        for layer in range(3):
            cross = last_cross[layer]
            # linear through 1.32 V at `cross`, clipped to 1.0..1.5 V
            v = 1.32 + 0.5e6 * (t - cross)
            v = min(max(v, 1.0), 1.5)
            if layer == peak_layer and 2.0e-6 < t < 2.2e-6:
                v = 1.5 + 0.4 * (1 - abs(t - 2.1e-6) / 0.1e-6)
            volts.append(v)
        vl = volts[0]
        vh = vl + volts[1]
        vin = vh + volts[2]
        rows.append([t, 0.0, vl, vh, vin, 1e-4])
    write(name, HEADER, rows)


# ----------------------------------------------------------------------------
# alone: each layer's dip inside its own window, a deeper one outside it
# ----------------------------------------------------------------------------
def dip(t, centre, depth, width=0.05e-6):
    return depth * max(0.0, 1 - abs(t - centre) / width)


def alone():
    rows = []
    for t in times(1.6e-6, 1600):
        layer1 = 1.50
        layer2 = 1.50 - dip(t, 0.4e-6, 0.15) - dip(t, 1.2e-6, 0.30)
        layer3 = 1.50 - dip(t, 1.1e-6, 0.17) - dip(t, 0.5e-6, 0.30)
        rows.append([t, 0.0, layer1, layer1 + layer2, layer1 + layer2 + layer3, 1e-4])
    write("alone_dips.dat", HEADER, rows)


# ----------------------------------------------------------------------------
# reset: layer 1 dips to 1.25 V before release (1.3 us) and to 1.30 V after
# it, then stays above 1.32 V from 1.613 us; layer 3 peaks at 1.8 V in reset
# ----------------------------------------------------------------------------
def reset():
    rows = []
    for t in times(2e-6, 2000):
        layer1 = 1.45 - dip(t, 0.9e-6, 0.20) - dip(t, 1.6e-6, 0.15, width=0.1e-6)
        layer3 = 1.50 + dip(t, 1.0e-6, 0.30)
        rows.append([t, 0.0, layer1, layer1 + 1.5, layer1 + 1.5 + layer3, 1e-4])
    write("reset_release.dat", HEADER, rows)


# ----------------------------------------------------------------------------
# controller nets: unit 0 and 3 toggle every 10 ns cycle, unit 1 every other
# cycle, unit 2 never; the free register (high: unit outside the group) has
# unit 0 in the group always and unit 1 for the second half of the window
# (1.5..3 us)
# ----------------------------------------------------------------------------
def controller():
    free_nets = [f"v(xdut.xctrl.free_{unit})" for unit in range(4)]
    header = ["time", "v(vl)"] + [f"v(xdut.st{unit})" for unit in range(4)] + free_nets
    rows = []
    for t in times(3e-6, 3000):
        cycle = int((t + 5e-9) // 10e-9)
        states = [cycle % 2, (cycle // 2) % 2, 0, (cycle + 1) % 2]
        free = [0, 0 if t >= 2.25e-6 else 1, 1, 1]
        rows.append([t, 1.4] + [1.4 * bit for bit in states] + [1.4 * bit for bit in free])
    write("controller_toggles.dat", header, rows)


# ----------------------------------------------------------------------------
# dr3: the clock rises at 5 ns + 10 ns k and evaluation k begins there; Q2
# shows its decision from 2.5 ns after that edge, CMP2 from 2.7 ns, until
# the same instants of the next evaluation.  CMP2 differs from Q2 where the
# controller takes it (before the next rising edge) after evaluations 20 and
# 77 (the whole hold) and 41 (from 1 ns after the falling edge, the way an
# undecided evaluation resets the down shifter); after evaluations 60 and 66
# CMP2 settles late, 1.5 ns after the falling edge, and is right by the next
# rising edge, so neither is a miss.
# ----------------------------------------------------------------------------
def dr3():
    def decision(k):
        return (k // 3) % 2

    def held(t):
        k = math.floor((t - 5e-9) / 10e-9)          # evaluation begun at the last rising edge
        since = t - 5e-9 - 10e-9 * k
        settle = 6.5e-9 if k in (60, 66) else 2.7e-9
        if since < settle:
            k -= 1
            since += 10e-9
        level = decision(k)
        if k in (20, 77) or (k == 41 and since >= 6e-9):
            level ^= 1
        return level

    rows = []
    for t in times(850e-9, 8500):
        clock = 1.5 if (t % 10e-9) >= 5e-9 else 0.0
        below = decision(math.floor((t - 7.5e-9) / 10e-9))
        rows.append([t, clock, 1.5, 3.0, 1.5 + 1.5 * below, 1.5 * held(t)])
    write("dr3_three_misses.dat", ["time", "v(clk)", "v(vl)", "v(vh)", "v(q2)", "v(cmp2)"], rows)


# ----------------------------------------------------------------------------
# dr4: three ramps and a slow one (d) through 1.40 V after a 1.2 us hold;
# decision k trips DELAY[k] past the threshold (a negative delay trips early)
# ----------------------------------------------------------------------------
DR4_RATIO = 0.75 / 1.40
DR4_HOLD = 1.2e-6
DR4_RAMPS = {"a": (1.46, -0.7e6, 1.36), "b": (1.42, -0.1e6, 1.38),
             "c": (1.36, 0.7e6, 1.46), "d": (1.41, -0.03e6, 1.386)}


def dr4_layer(name, t):
    start, slope, stop = DR4_RAMPS[name]
    value = start + slope * max(t - DR4_HOLD, 0.0)
    return max(value, stop) if slope < 0 else min(value, stop)


def dr4(file_name, delay):
    header = ["time", "v(clk)"]
    for name in "abcd":
        header += [f"v(vh{name})", f"v(tap{name})", f"v(q{name})", f"v(xc{name}.inpi)"]
    tripped = {name: False for name in "abcd"}
    rows = []
    for t in times(2.02e-6, 3232):
        phase = t % 10e-9
        clock = 1.5 if phase < 5e-9 else 0.0
        row = [t, clock]
        for name in "abcd":
            slope = DR4_RAMPS[name][1]
            layer = dr4_layer(name, t)
            edge = t - phase
            sampled = dr4_layer(name, edge)
            beyond = (1.40 - sampled) if slope < 0 else (sampled - 1.40)
            if edge >= DR4_HOLD and beyond > delay[name] and phase > 2e-9:
                tripped[name] = True
            below = tripped[name] if slope < 0 else not tripped[name]
            row += [layer, DR4_RATIO * layer, layer * below, 0.75]
        rows.append(row)
    write(file_name, header, rows)


# ----------------------------------------------------------------------------
# garbled files
# ----------------------------------------------------------------------------
def garbled():
    good = ["0.0 0.0 1.5 3.0 4.5 1e-4", "1e-9 0.0 1.5 3.0 4.5 1e-4", "2e-9 0.0 1.5 3.0 4.5 1e-4"]
    head = " ".join(HEADER)
    cases = {
        "garbled_truncated.dat": [head, good[0], good[1], "2e-9 0.0 1.5 3.0"],
        "garbled_text.dat": [head, good[0], "1e-9 0.0 1.5 abc 4.5 1e-4", good[2]],
        "garbled_missing_column.dat": ["time v(vss) v(vl) v(vin) iin",
                                       "0.0 0.0 1.5 4.5 1e-4", "1e-9 0.0 1.5 4.5 1e-4",
                                       "2e-9 0.0 1.5 4.5 1e-4"],
        "garbled_empty.dat": [],
        "garbled_nan.dat": [head, good[0], "1e-9 0.0 nan 3.0 4.5 1e-4", good[2]],
    }
    for name, lines in cases.items():
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write("".join(line + "\n" for line in lines))


# ----------------------------------------------------------------------------
# unit_chain: phase lines, their shifters and the half-bridge gates
# ----------------------------------------------------------------------------
CHAIN_HEADER = ["time", "v(vl)", "v(vh)", "v(vin)", "v(st)", "v(p)", "v(q)",
                "v(p1)", "v(q1)", "v(p2)", "v(q2)", "v(p3)", "v(q3)"] + [
    "v(xunit.%s%d.%s)" % (column, layer, gate) for layer in range(3) for column in "ab"
    for gate in ("gn", "gp")]
CHAIN_HEADER = CHAIN_HEADER[:13] + [
    "v(xunit.xa0.gn)", "v(xunit.xa0.gp)", "v(xunit.xb0.gn)", "v(xunit.xb0.gp)",
    "v(xunit.xa1.gn)", "v(xunit.xa1.gp)", "v(xunit.xb1.gn)", "v(xunit.xb1.gp)",
    "v(xunit.xa2.gn)", "v(xunit.xa2.gp)", "v(xunit.xb2.gn)", "v(xunit.xb2.gp)"]


POWERUP_HEADER = CHAIN_HEADER[:13]


def level(t, edges, edge_time=0.1e-9):
    """0..1 square wave with linear edges, from a list of (time, rising)."""
    value = 0.0
    for when, rising in edges:
        share = min(max((t - when) / edge_time, 0.0), 1.0)
        value = share if rising else 1.0 - share
        if t < when + edge_time:
            break
    return value


def chain(name, layer1, dead, p_delays, q_delays, skipped=None, changes=None, begin=0.0,
          end=105e-9, header=None):
    """Phase changes every 10 ns from 22 ns (or at `changes`, rows from `begin`
    to `end`): P
    and Q swap with `dead` between one line falling and the other rising.  The
    shifters of layer k follow P and Q after p_delays[k] and q_delays[k];
    `skipped` = (layer, index) holds that P shifter low from the given P rising
    edge to the next one."""
    rails = [0.0, layer1, layer1 + 1.5, layer1 + 3.0]
    if changes is None:
        changes = [22e-9 + 10e-9 * k for k in range(9)]
    # P starts off, Q on; even changes turn P on, odd ones turn Q on
    p_edges, q_edges = [], []
    for k, when in enumerate(changes):
        if k % 2 == 0:
            q_edges.append((when, False))
            p_edges.append((when + dead, True))
        else:
            p_edges.append((when, False))
            q_edges.append((when + dead, True))
    q_start = [(0.0, True)] + q_edges
    # 1 ns steps, and 10 ps steps near every edge
    grid = set(round(k * 1e-9, 15) for k in range(int(round(begin / 1e-9)), int(round(end / 1e-9)) + 1))
    for when, _ in p_edges + q_edges:
        for k in range(-10, 70):
            grid.add(round(when + k * 10e-12, 15))
    rows = []
    for t in sorted(g for g in grid if begin <= g <= end):
        p = level(t, p_edges)
        q = level(t, q_start)
        row = [t, rails[1], rails[2], rails[3], 0.0, layer1 * p, layer1 * q]
        shifted = []
        for k in range(3):
            pk = level(t - p_delays[k], p_edges)
            if skipped and skipped[0] == k:
                start = p_edges[skipped[1]][0] + p_delays[k]
                stop = p_edges[skipped[1] + 2][0] + p_delays[k]
                if start <= t < stop:
                    pk = 0.0
            qk = level(t - q_delays[k], q_start)
            swing = rails[k + 1] - rails[k]
            row += [rails[k] + swing * pk, rails[k] + swing * qk]
            shifted.append((pk, qk, rails[k], rails[k + 1]))
        for pk, qk, low, high in shifted:
            swing = high - low
            # column A: n on in P, p on in Q; column B the other way round
            row += [low + swing * pk, high - swing * qk, low + swing * qk, high - swing * pk]
        rows.append(row)
    header = header or CHAIN_HEADER
    write(name, header, [row[:len(header)] for row in rows])


if __name__ == "__main__":
    load1_sine()
    load1_ramp()
    # layer 2 settles last in one, layer 3 in the other
    startup("startup_layer2_last.dat", [1.2e-6, 1.8e-6, 1.6e-6], peak_layer=2)
    startup("startup_layer3_last.dat", [1.2e-6, 1.6e-6, 1.8e-6], peak_layer=0)
    startup("startup_settled.dat", [0.5e-6, 0.6e-6, 0.7e-6], peak_layer=1)
    startup("startup_never.dat", [0.5e-6, 3.5e-6, 0.7e-6], peak_layer=1)
    alone()
    reset()
    controller()
    dr3()
    dr4("dr4_worst_a.dat", {"a": 0.012, "b": 0.001, "c": 0.004, "d": 0.0})
    dr4("dr4_worst_c.dat", {"a": 0.004, "b": 0.001, "c": 0.012, "d": 0.0})
    # a static offset: every decision trips at 1.403 V, 3 mV early on the
    # falling ramps and 3 mV late on the rising one
    dr4("dr4_offset.dat", {"a": -0.003, "b": -0.003, "c": 0.003, "d": -0.003})
    # the fast falling ramp trips 6 mV early against the slow one
    dr4("dr4_early_a.dat", {"a": -0.006, "b": 0.0, "c": 0.0, "d": 0.0})
    # P delays 0.20, 0.25, 0.30 ns and Q delays 0.20, 0.22, 0.24 ns: worst delay
    # 0.30 ns and worst skew 0.10 ns on P; dead time 0.8 ns
    chain("chain_nom_p_slow.dat", 1.5, 0.8e-9, [0.20e-9, 0.25e-9, 0.30e-9], [0.20e-9, 0.22e-9, 0.24e-9])
    # the other way round: worst delay 0.35 ns and skew 0.12 ns on Q
    chain("chain_nom_q_slow.dat", 1.5, 0.8e-9, [0.20e-9, 0.21e-9, 0.22e-9], [0.23e-9, 0.35e-9, 0.27e-9])
    # layer 2's P shifter misses its rising edge at the third P rise and the
    # fall after it: two errors
    chain("chain_nom_missed.dat", 1.5, 0.8e-9, [0.20e-9, 0.25e-9, 0.30e-9], [0.20e-9, 0.22e-9, 0.24e-9],
          skipped=(1, 4))
    # Q turns on 0.3 ns before P turns off: the switches of every bridge overlap
    chain("chain_nom_overlap.dat", 1.5, -0.3e-9, [0.20e-9, 0.25e-9, 0.30e-9], [0.20e-9, 0.22e-9, 0.24e-9])
    chain("chain_low.dat", 1.2, 1.2e-9, [0.30e-9, 0.35e-9, 0.40e-9], [0.30e-9, 0.32e-9, 0.34e-9])
    # unit_powerup: layer 1 at 1.1 V, phase changes every 10 ns from 0.9295 us,
    # one of them 0.5 ns before the ramp's end at 1 us, whose layer-1 P or Q
    # shifter answers 0.9 ns later, inside the window; rows from 0.92 us only,
    # since the post reads nothing before the unit toggles
    powerup_changes = [0.9295e-6 + 10e-9 * k for k in range(17)]
    powerup_delays = ([0.90e-9, 0.30e-9, 0.30e-9], [0.90e-9, 0.30e-9, 0.30e-9])
    # layer 3's P shifter misses the third P rise and the fall after it during
    # the ramp: two edges lost during the ramp, none after it
    chain("powerup_ramp_missed.dat", 1.1, 1.2e-9, *powerup_delays, skipped=(2, 4),
          changes=powerup_changes, begin=0.92e-6, end=1.1e-6, header=POWERUP_HEADER)
    # the same shifter misses the P rise at 1.0495 us and the fall after it:
    # two edges lost after the ramp, none during it
    chain("powerup_after_missed.dat", 1.1, 1.2e-9, *powerup_delays, skipped=(2, 12),
          changes=powerup_changes, begin=0.92e-6, end=1.1e-6, header=POWERUP_HEADER)
    garbled()
