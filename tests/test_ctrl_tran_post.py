#!/usr/bin/env python3
# ============================================================================
# test_ctrl_tran_post.py  known-answer tests of the controller post script
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches/ctrl_tran_post.py"
SUPPLY = 1.5
STEP = 0.02
NAMES = ["clk", "rst_n", "en", "c1", "c2", "c3", "st0", "st1", "st2", "st3",
         "cmp1", "cmp2", "cmp3", "vpwr"]


def rtl_outputs(rows, folder):
    """ST3..0 and CMP3..1 of every cycle, from the RTL replay."""
    stimulus, response, program = folder / "in.txt", folder / "out.txt", folder / "r.vvp"
    stimulus.write_text("\n".join(rows) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/gl_ctrl.sv"),
                    str(ROOT / "tb/gl_ctrl_replay.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+response={response}",
                    f"+cycles={len(rows)}"], check=True, stdout=subprocess.DEVNULL)
    return [line.replace(" ", "") for line in response.read_text().splitlines() if line.strip()]


def sweep_cycles(rows, sweep):
    """Cycle of each sweep pulse (edge k at 10k ns): every other cycle after the rows."""
    return [len(rows) + 1 + 2 * j for j in range(len(sweep))]


def write_waves(path, folder, rows, sweep, state_limit, cmp_limit, flip=None, state_flip=None,
                cmp_caught_extra=None):
    """Ideal waves: edge k at 10k ns, controls at 2.5 ns, levels at 3.6 ns, ST and CMP at 1 ns.

    The sweep puts a pulse on C2 or C3 (in turn) in every other cycle after
    the rows, from its delay to 0.5 ns after the next edge.  The state
    registers take it when its delay is at most state_limit, the CMP
    flip-flop when at most cmp_limit; the ST and CMP levels of every cycle
    come from the RTL replay with the pulses that the state took.  flip
    inverts ST3 in that cycle; state_flip inverts ST3 in the cycle after
    that pulse's quiet cycle ends (a state register that did not follow);
    cmp_caught_extra is a pulse that the CMP flip-flop takes besides.
    """
    pulses = sweep_cycles(rows, sweep)
    cycles = pulses[-1] + 2
    all_rows = list(rows)
    for k in range(len(rows) + 1, cycles + 1):
        row = all_rows[-1][:2] + "000"
        if k in pulses:
            j = pulses.index(k)
            if sweep[j] <= state_limit:
                row = row[:3] + "10" if j % 2 == 0 else row[:2] + "100"
        all_rows.append(row)
    outputs = rtl_outputs(all_rows, folder)

    time = np.arange(0, 10.0 * (cycles + 2), STEP)
    wave = {name: np.zeros_like(time) for name in NAMES}
    wave["vpwr"][:] = SUPPLY
    phase = np.mod(time, 10.0)
    wave["clk"] = np.where((time >= 10.0) & (phase < 5.0), SUPPLY, 0.0)

    def hold(name, start, value):
        wave[name][time >= start] = value * SUPPLY

    for k, row in enumerate(all_rows, start=1):
        start = 10.0 * k
        hold("rst_n", start + 2.5, int(row[0]))
        hold("en", start + 2.5, int(row[1]))
        if k <= len(rows):
            for name, bit in zip(("c3", "c2", "c1"), row[2:]):
                hold(name, start + 3.6, int(bit))
        out = outputs[k - 1]
        if k in (flip, state_flip):
            out = ("1" if out[0] == "0" else "0") + out[1:]
        if k - 1 in pulses:
            j = pulses.index(k - 1)
            caught = sweep[j] <= cmp_limit or j == cmp_caught_extra
            place = 5 if j % 2 == 0 else 4
            out = out[:place] + str(int(caught)) + out[place + 1:]
        for name, bit in zip(("st3", "st2", "st1", "st0"), out[:4]):
            hold(name, start + 1.0, int(bit))
        for name, bit in zip(("cmp3", "cmp2", "cmp1"), out[4:]):
            hold(name, start + 1.0, int(bit))

    for j, (k, delay) in enumerate(zip(pulses, sweep)):
        name = "c2" if j % 2 == 0 else "c3"
        start = 10.0 * k
        wave[name][(time >= start + delay) & (time < start + 10.5)] = SUPPLY

    columns = ["time"] + [f"v({name})" for name in NAMES]
    data = np.column_stack([time * 1e-9] + [wave[name] for name in NAMES])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, data, fmt="%.6e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


class PostTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        # reset, free run, single trips and a run of eight on C1, single
        # trips on C2 and C3: the group holds 2 units when the sweep begins
        self.rows = (["00000"] * 2 + ["01000"] * 6 + ["11000"] * 34
                     + ["11001", "11000", "11000"] * 4 + ["11010", "11000"] * 2 + ["11001"] * 8 + ["11000"] * 4)
        self.sweep = [8.4 + 0.1 * j for j in range(16)]
        self.path = self.folder / "ctrl_tran.dat"

    def test_known_margin(self):
        # state and CMP take every pulse up to 9.35 ns: 9.3 - 3.6
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=9.35, cmp_limit=9.35)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["ctrl_ok"], 1)
        self.assertEqual(figures["ctrl_cycles"], len(self.rows))
        self.assertEqual(figures["ctrl_mismatch_cycles"], 0)
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 5.7, places=1)
        self.assertAlmostEqual(figures["ctrl_cmp_setup_margin_ns"], 5.7, places=1)

    def test_state_limit_before_cmp_limit(self):
        # the CMP flip-flop takes C2 with no gate in front, so it still takes
        # pulses that the state registers miss: the margin is the state's
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=8.95, cmp_limit=9.75)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["ctrl_ok"], 1)
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 8.9 - 3.6, places=1)
        self.assertAlmostEqual(figures["ctrl_cmp_setup_margin_ns"], 9.7 - 3.6, places=1)

    def test_cmp_takes_every_pulse(self):
        # as on transistors at tt: the CMP flip-flop takes every pulse, so
        # only the margin of the state registers is found and printed
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=9.35, cmp_limit=10.0)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["ctrl_ok"], 1)
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 9.3 - 3.6, places=1)
        self.assertNotIn("ctrl_cmp_setup_margin_ns", figures)
        self.assertIn("took every pulse", errors)

    def test_split_state_ends_margin(self):
        # after the pulse at 8.8 ns (the fifth) one unit state disagrees with
        # both replays: the margin ends before that pulse
        pulses = sweep_cycles(self.rows, self.sweep)
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=9.35, cmp_limit=9.35,
                    state_flip=pulses[4] + 2)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertIn("state split", errors)
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 8.7 - 3.6, places=1)
        self.assertEqual(figures["ctrl_ok"], 1)

    def test_late_catch_after_miss_fails(self):
        # the CMP flip-flop misses 9.0 ns but takes 9.4 ns: no ordered limit
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=8.95, cmp_limit=8.95,
                    cmp_caught_extra=10)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["ctrl_ok"], 0)
        self.assertNotIn("ctrl_cmp_setup_margin_ns", figures)
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 8.9 - 3.6, places=1)

    def test_wrong_state_fails(self):
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=9.35, cmp_limit=9.35, flip=50)
        code, figures, errors = run_post(self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["ctrl_ok"], 0)
        self.assertEqual(figures["ctrl_mismatch_cycles"], 1)

    def test_no_limit_fails(self):
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=10.0, cmp_limit=10.0)
        code, _, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        write_waves(self.path, self.folder, self.rows, self.sweep, state_limit=9.35, cmp_limit=9.35)
        lines = self.path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "q", 1)
        self.path.write_text("\n".join(lines) + "\n")
        code, _, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, _, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
