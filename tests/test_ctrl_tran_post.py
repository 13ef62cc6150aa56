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


def write_waves(path, rows, outputs, sweep, setup_limit, flip=None):
    """Ideal waves: edge k at 10k ns, controls at 2.5 ns, levels at 3.6 ns, ST at 1 ns, CMP at 6 ns."""
    cycles = len(rows) + len(sweep)
    time = np.arange(0, 10.0 * (cycles + 2), STEP)
    wave = {name: np.zeros_like(time) for name in NAMES}
    wave["vpwr"][:] = SUPPLY
    phase = np.mod(time, 10.0)
    wave["clk"] = np.where((time >= 10.0) & (phase < 5.0), SUPPLY, 0.0)

    def hold(name, start, value):
        wave[name][time >= start] = value * SUPPLY

    for k, row in enumerate(rows, start=1):
        start = 10.0 * k
        hold("rst_n", start + 2.5, int(row[0]))
        hold("en", start + 2.5, int(row[1]))
        for name, bit in zip(("c3", "c2", "c1"), row[2:]):
            hold(name, start + 3.6, int(bit))
        out = outputs[k - 1]
        if flip == k:
            out = ("1" if out[0] == "0" else "0") + out[1:]
        for name, bit in zip(("st3", "st2", "st1", "st0"), out[:4]):
            hold(name, start + 1.0, int(bit))
        for name, bit in zip(("cmp3", "cmp2", "cmp1"), out[4:]):
            hold(name, start + 6.0, int(bit))

    # Sweep: a pulse on C2 or C3 each cycle, caught when it comes before the limit
    for j, delay in enumerate(sweep):
        start = 10.0 * (len(rows) + 1 + j)
        name, output = ("c2", "cmp2") if j % 2 == 0 else ("c3", "cmp3")
        pulse = (time >= start + delay) & (time < start + 10.5)
        wave[name][pulse] = SUPPLY
        if delay <= setup_limit:
            wave[output][(time >= start + 6.0) & (time < start + 16.0)] = SUPPLY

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
    return result.returncode, figures


class PostTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.rows = (["00000"] * 2 + ["01000"] * 6 + ["11000"] * 34
                     + ["11001", "11000", "11000"] * 4 + ["11010", "11000"] * 2 + ["11001"] * 8 + ["11000"] * 4)
        self.outputs = rtl_outputs(self.rows, self.folder)
        self.sweep = [3.8 + 0.2 * j for j in range(15)]

    def test_known_margin(self):
        write_waves(self.folder / "ctrl_tran.dat", self.rows, self.outputs, self.sweep, setup_limit=4.85)
        code, figures = run_post(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["ctrl_ok"], 1)
        self.assertEqual(figures["ctrl_cycles"], len(self.rows))
        self.assertAlmostEqual(figures["ctrl_setup_margin_ns"], 1.2, places=1)

    def test_wrong_state_fails(self):
        write_waves(self.folder / "ctrl_tran.dat", self.rows, self.outputs, self.sweep, setup_limit=4.85, flip=50)
        code, figures = run_post(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["ctrl_ok"], 0)
        self.assertEqual(figures["ctrl_mismatch_cycles"], 1)

    def test_no_limit_fails(self):
        write_waves(self.folder / "ctrl_tran.dat", self.rows, self.outputs, self.sweep, setup_limit=9.0)
        code, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        path = self.folder / "ctrl_tran.dat"
        write_waves(path, self.rows, self.outputs, self.sweep, setup_limit=4.85)
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "q", 1)
        path.write_text("\n".join(lines) + "\n")
        code, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, _ = run_post(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
