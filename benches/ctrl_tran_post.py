#!/usr/bin/env python3
# ============================================================================
# ctrl_tran_post.py   controller on transistors against its RTL
# ============================================================================
"""Read ctrl_tran.dat from $SIGNOFF_DIR, replay the sampled levels through the RTL
in Icarus Verilog, and print ctrl_ok, ctrl_cycles and the setup margin."""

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
LEVEL_NS = 4.6           # comparator levels sampled here, before CLK falls
OUTPUT_NS = 9.5          # ST and CMP sampled here
MIN_CYCLES = 60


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
    falls = crossings(time, wave["clk"], half, False)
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

    # Sampled levels of the nominal cycles
    rows = []
    measured = []
    for start in edges[:nominal]:
        controls = [bit("rst_n", start + CONTROL_NS), bit("en", start + CONTROL_NS)]
        levels = [bit(n, start + LEVEL_NS) for n in ("c3", "c2", "c1")]
        outputs = [bit(n, start + OUTPUT_NS) for n in ("st3", "st2", "st1", "st0", "cmp3", "cmp2", "cmp1")]
        if None in controls + levels:
            fail(f"an input is between levels in the cycle at {start:.1f} ns")
        rows.append("".join(str(b) for b in controls + levels))
        measured.append(outputs)

    # RTL replay
    stimulus = folder / "ctrl_replay_in.txt"
    response = folder / "ctrl_replay_out.txt"
    program = folder / "ctrl_replay.vvp"
    stimulus.write_text("\n".join(rows) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    str(ROOT / "rtl/gl_ctrl.sv"), str(ROOT / "tb/gl_ctrl_replay.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+response={response}",
                    f"+cycles={len(rows)}"], check=True, stdout=subprocess.DEVNULL)
    expected = response.read_text().split("\n")
    expected = [line.replace(" ", "") for line in expected if line.strip()]
    if len(expected) != len(rows):
        fail(f"replay gave {len(expected)} rows for {len(rows)} cycles")

    mismatches = 0
    for cycle, (want, got) in enumerate(zip(expected, measured), start=1):
        text = "".join("x" if b is None else str(b) for b in got)
        if text != want:
            mismatches += 1
            if mismatches <= 5:
                print(f"cycle {cycle}: ST3..0 CMP3..1 = {text[:4]} {text[4:]}, RTL {want[:4]} {want[4:]}",
                      file=sys.stderr)

    # Setup sweep: each late pulse on C2 or C3 is caught, or not, on its own falling edge
    sweep = []
    for start in edges[nominal:]:
        fall = falls[(falls > start) & (falls < start + 10.0)]
        if len(fall) != 1:
            continue
        for name, output in (("c2", "cmp2"), ("c3", "cmp3")):
            rises = crossings(time, wave[name], half, True)
            rises = rises[(rises >= start) & (rises < start + 10.0)]
            if len(rises) == 1:
                caught = bit(output, start + OUTPUT_NS)
                sweep.append((rises[0] - start, fall[0] - start, caught))
                print(f"sweep {name}: edge {rises[0] - start:.3f} ns, CLK falls {fall[0] - start:.3f} ns, "
                      f"caught {caught}", file=sys.stderr)
    if len(sweep) < 8:
        fail(f"setup sweep has {len(sweep)} pulses")
    sweep.sort()
    if None in [caught for _, _, caught in sweep]:
        fail("a CMP output is between levels in the setup sweep")
    caught = [delay for delay, _, hit in sweep if hit]
    missed = [delay for delay, _, hit in sweep if not hit]
    if not missed:
        fail("every pulse of the setup sweep was caught, so it found no limit")
    ordered = bool(caught) and max(caught) < min(missed)
    margin = max(caught) - SETTLE_NS if ordered else None

    ok = mismatches == 0 and margin is not None and margin > 0
    print(f"ctrl_cycles = {nominal}")
    print(f"ctrl_mismatch_cycles = {mismatches}")
    if margin is not None:
        print(f"ctrl_setup_margin_ns = {margin:.2f}")
    print(f"ctrl_ok = {int(ok)}")


if __name__ == "__main__":
    main()
