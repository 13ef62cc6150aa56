#!/usr/bin/env python3
# ============================================================================
# ctrl_tran_post.py   controller on transistors against its RTL
# ============================================================================
"""Read ctrl_tran.dat from $SIGNOFF_DIR, replay the sampled levels through the RTL
in Icarus Verilog, and print ctrl_ok, ctrl_cycles and the setup margins.

gl_ctrl takes C1..C3 at the rising edge that ends their evaluation, and CMP1..3
show them from that edge on.  A row of the replay holds a cycle's levels, read
1 ns before the rising edge that takes them.

Setup sweep: a late pulse on C2 or C3 in every other cycle, quiet between, is
caught at the next rising edge or not at all (it ends 0.5 ns after that edge).
CMP2 or CMP3 after that edge shows whether the CMP flip-flop took it; the unit
states show whether the state registers did (the trip's path to them passes
gates that the CMP flip-flop's does not): each pulse is replayed both ways on
the states decided so far, and the one whose ST matches up to the next pulse
is kept.  If neither matches, some state registers took it and some did not
(or an earlier pulse, for registers that only a later trip shows), and the
pulses after it are left undecided.

ctrl_setup_margin_ns is the latest delay up to which every pulse was taken by
the CMP flip-flop and the state registers both, less the 3.6 ns settle;
ctrl_cmp_setup_margin_ns the same for the CMP flip-flop alone.  Each is left
out if no pulse was taken, or if a pulse was taken after one that was not, and
the second also if the CMP flip-flop took every pulse.  A sweep in which the
CMP flip-flop and the state registers took every pulse found no limit and
fails.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["clk", "rst_n", "en", "c1", "c2", "c3", "st0", "st1", "st2", "st3",
         "cmp1", "cmp2", "cmp3", "vpwr"]
SETTLE_NS = 3.6          # comparator levels settle this long after CLK rises
SETTLE_TOLERANCE_NS = 0.15
CONTROL_NS = 3.0         # RST_N and EN sampled here
LEVEL_NS = 9.0           # comparator levels sampled here, 1 ns before the edge that takes them
OUTPUT_NS = 9.5          # ST and CMP sampled here
MIN_CYCLES = 60
MIN_PULSES = 8
LINES = ("c3", "c2", "c1")     # order of the levels in a replay row


def fail(message):
    print(f"ctrl_tran_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_waves(path):
    if not path.is_file():
        fail(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines:
        fail(f"{path} is empty")
    header = [h.lower() for h in lines[0].split()]
    columns = {}
    for name in NAMES:
        key = f"v({name})"
        if key not in header:
            fail(f"{path} has no column {key}")
        columns[name] = header.index(key)
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        fail(f"{path}: unparsed number ({error})")
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(header):
        fail(f"{path}: expected {len(header)} columns and many rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        fail(f"{path}: time does not increase")
    time = data[:, 0] * 1e9
    return time, {name: data[:, index] for name, index in columns.items()}


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


class Replay:
    """The RTL in Icarus, fed one row a cycle; gives ST3..0 CMP3..1 a cycle."""

    def __init__(self, folder):
        self.folder = folder
        self.program = folder / "ctrl_replay.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(self.program),
                        str(ROOT / "rtl/gl_ctrl.sv"), str(ROOT / "tb/gl_ctrl_replay.sv")], check=True)

    def run(self, rows):
        stimulus = self.folder / "ctrl_replay_in.txt"
        response = self.folder / "ctrl_replay_out.txt"
        stimulus.write_text("\n".join(rows) + "\n")
        subprocess.run(["vvp", "-n", str(self.program), f"+stimulus={stimulus}", f"+response={response}",
                        f"+cycles={len(rows)}"], check=True, stdout=subprocess.DEVNULL)
        expected = [line.replace(" ", "") for line in response.read_text().split("\n") if line.strip()]
        if len(expected) != len(rows):
            fail(f"replay gave {len(expected)} rows for {len(rows)} cycles")
        return expected


def with_level(row, name, value):
    """A replay row with one comparator level set."""
    index = 2 + LINES.index(name)
    return row[:index] + str(value) + row[index + 1:]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        fail("SIGNOFF_DIR is not a folder")
    time, wave = read_waves(folder / "ctrl_tran.dat")

    supply = float(np.median(wave["vpwr"]))
    half = supply / 2

    def level(name, at):
        return float(np.interp(at, time, wave[name]))

    def bit(name, at):
        value = level(name, at)
        if 0.1 * supply < value < 0.9 * supply:
            return None
        return int(value > half)

    edges = crossings(time, wave["clk"], half, True)
    edges = edges[edges + 10.0 <= time[-1]]
    if len(edges) < MIN_CYCLES:
        fail(f"only {len(edges)} clock cycles in the run")

    # Nominal cycles: every comparator edge lands at 3.6 ns
    level_edges = {name: np.concatenate([crossings(time, wave[name], half, True),
                                         crossings(time, wave[name], half, False)])
                   for name in ("c1", "c2", "c3")}
    nominal = 0
    for start in edges:
        delays = [t - start for times in level_edges.values() for t in times if start <= t < start + 10.0]
        if any(abs(d - SETTLE_NS) > SETTLE_TOLERANCE_NS for d in delays):
            break
        nominal += 1
    if nominal < MIN_CYCLES:
        fail(f"only {nominal} nominal cycles before the setup sweep")

    # Sampled levels and outputs of every cycle; the levels of a sweep pulse's
    # cycle are set by the replay's choice, not read
    pulses = []
    for index, start in enumerate(edges[nominal:], start=nominal):
        for name in ("c2", "c3"):
            rises = crossings(time, wave[name], half, True)
            rises = rises[(rises >= start) & (rises < start + 10.0)]
            if len(rises) > 1:
                fail(f"{len(rises)} pulses on {name} in the cycle at {start:.1f} ns")
            if len(rises) == 1:
                pulses.append((index, name, float(rises[0] - start)))
    pulsed = {index for index, _, _ in pulses}
    if len(pulsed) != len(pulses):
        fail("two pulses in one cycle of the setup sweep")

    rows = []
    measured = []
    for index, start in enumerate(edges):
        controls = [bit("rst_n", start + CONTROL_NS), bit("en", start + CONTROL_NS)]
        levels = [0 if index in pulsed and name != "c1" else bit(name, start + LEVEL_NS) for name in LINES]
        if None in controls + levels:
            fail(f"an input is between levels in the cycle at {start:.1f} ns")
        rows.append("".join(str(b) for b in controls + levels))
        measured.append("".join("x" if b is None else str(b) for b in
                                [bit(n, start + OUTPUT_NS) for n in
                                 ("st3", "st2", "st1", "st0", "cmp3", "cmp2", "cmp1")]))

    replay = Replay(folder)

    # Nominal cycles against the RTL
    expected = replay.run(rows[:nominal])
    mismatches = 0
    for cycle, (want, got) in enumerate(zip(expected, measured[:nominal]), start=1):
        if got != want:
            mismatches += 1
            if mismatches <= 5:
                print(f"cycle {cycle}: ST3..0 CMP3..1 = {got[:4]} {got[4:]}, RTL {want[:4]} {want[4:]}",
                      file=sys.stderr)

    # Setup sweep, pulse by pulse
    if len(pulses) < MIN_PULSES:
        fail(f"setup sweep has {len(pulses)} pulses")
    if pulses[-1][0] + 1 >= len(edges):
        fail("the run ends before the rising edge after the last pulse")
    decided = list(rows)
    sweep = []                     # (delay, CMP took it, state: 1, 0, "split" or None undecided)
    state_known = True
    for number, (index, name, delay) in enumerate(pulses):
        cmp_caught = bit("cmp" + name[1], edges[index + 1] + OUTPUT_NS)
        if cmp_caught is None:
            fail(f"CMP{name[1]} is between levels after the pulse at {delay:.3f} ns")
        state = None
        if state_known:
            last = pulses[number + 1][0] if number + 1 < len(pulses) else len(edges) - 1
            fits = []
            for hypothesis in (1, 0):
                trial = decided[:index] + [with_level(decided[index], name, hypothesis)] + decided[index + 1:last + 1]
                outputs = replay.run(trial)
                fits.append(all(outputs[k][:4] == measured[k][:4] for k in range(index + 1, last + 1)))
            if all(fits):
                fail(f"the pulse at {delay:.3f} ns changes no unit state: the sweep cannot see the state")
            if any(fits):
                state = int(fits[0])
                decided[index] = with_level(decided[index], name, state)
            else:
                state = "split"
                state_known = False
        sweep.append((delay, cmp_caught, state))
        state_text = {1: "caught", 0: "missed", "split": "split", None: "undecided"}[state]
        print(f"sweep {name}: edge {delay:.3f} ns, CMP {'caught' if cmp_caught else 'missed'}, "
              f"state {state_text}", file=sys.stderr)

    # Margins: the latest delay up to which every pulse was caught, less the
    # settle; none if nothing was caught or a later pulse was caught again
    def margin(taken):
        """(margin or None, ordered); None and ordered when every pulse was taken."""
        first = next((k for k, hit in enumerate(taken) if hit != 1), None)
        if first is None:
            return None, True
        if first == 0 or any(hit == 1 for hit in taken[first:]):
            return None, False
        return sweep[first - 1][0] - SETTLE_NS, True

    cmp_taken = [cmp for _, cmp, _ in sweep]
    both_taken = [None if state is None else int(cmp == 1 and state == 1) for _, cmp, state in sweep]
    if all(hit == 1 for hit in both_taken):
        fail("every pulse of the setup sweep was caught, so it found no limit")
    both_margin, _ = margin(both_taken)
    cmp_margin, cmp_ordered = margin(cmp_taken)
    if all(cmp_taken):
        print(f"the CMP flip-flop took every pulse, to {sweep[-1][0]:.3f} ns: "
              f"ctrl_cmp_setup_margin_ns is at least {sweep[-1][0] - SETTLE_NS:.2f} and not printed",
              file=sys.stderr)

    ok = mismatches == 0 and cmp_ordered and both_margin is not None and both_margin > 0
    print(f"ctrl_cycles = {nominal}")
    print(f"ctrl_mismatch_cycles = {mismatches}")
    if both_margin is not None:
        print(f"ctrl_setup_margin_ns = {both_margin:.2f}")
    if cmp_margin is not None:
        print(f"ctrl_cmp_setup_margin_ns = {cmp_margin:.2f}")
    print(f"ctrl_ok = {int(ok)}")


if __name__ == "__main__":
    main()
