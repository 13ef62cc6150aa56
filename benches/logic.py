#!/usr/bin/env python3
# ============================================================================
# logic.py            the controller's benches, failures as figures
# ============================================================================
"""Runs the controller's three benches and prints each one's failures.

    logic_rtl_failures     tb/gl_ctrl_tb.sv on rtl/gl_ctrl.sv (Icarus)
    logic_gate_failures    the same bench on the synthesised netlist (Icarus):
                           the reset test, which fails on any unknown output
    logic_model_failures   tb/gl_model_tb.sv around the model (Verilator),
                           the model's parameters characterised at this corner
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model  # noqa: E402

HD = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
NETLIST = os.path.join(ROOT, "build/synth/gl_ctrl.v")


class LogicError(Exception):
    """A bench that did not run to its summary."""


def run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def icarus(folder, name, sources, defines=()):
    """Failed checks of tb/gl_ctrl_tb.sv, from its closing line."""
    binary = os.path.join(folder, name + ".vvp")
    compiled = run(["iverilog", "-g2012", *defines, "-o", binary, *sources], folder, name + "_build")
    if compiled.returncode != 0:
        raise LogicError("%s: iverilog failed, see %s_build.log" % (name, name))
    result = run(["vvp", "-n", binary], folder, name)
    if re.search(r"^PASS gl_ctrl: every check passed$", result.stdout, re.MULTILINE) and result.returncode == 0:
        return 0
    match = re.search(r"FAIL gl_ctrl: (\d+) checks failed", result.stdout + result.stderr)
    if not match:
        raise LogicError("%s: the bench ended without its summary, see %s.log" % (name, name))
    return int(match.group(1))


def model_bench(folder):
    """Failures that tb/gl_model_tb.sv counts around the model."""
    model.parameters(folder)
    objects = os.path.join(folder, "tb_obj")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-I" + os.path.join(ROOT, "model"), "--top-module", "gl_model_tb", "-Mdir", objects,
               "-o", "Vgl_model_tb",
               os.path.join(ROOT, "rtl/gl_ctrl.sv"), os.path.join(ROOT, "model/gl_model.sv"),
               os.path.join(ROOT, "tb/gl_model_tb.sv")]
    if run(command, folder, "model_tb_build").returncode != 0:
        raise LogicError("verilator failed, see model_tb_build.log")
    result = run([os.path.join(objects, "Vgl_model_tb"), "+params=" + os.path.join(folder, "params.txt")],
                 folder, "model_tb")
    found = re.findall(r"^model_bench_failures = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError("the model bench ended without its summary, see model_tb.log")
    return int(found[0])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    rtl = icarus(folder, "rtl", [os.path.join(ROOT, "rtl/gl_ctrl.sv"), os.path.join(ROOT, "tb/gl_ctrl_tb.sv")])
    if not os.path.exists(NETLIST):
        raise LogicError("no synthesised netlist %s (make build)" % NETLIST)
    gate = icarus(folder, "gate", [os.path.join(HD, "primitives.v"), os.path.join(HD, "sky130_fd_sc_hd.v"),
                                   NETLIST, os.path.join(ROOT, "tb/gl_ctrl_tb.sv")],
                  ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    print("logic_rtl_failures = %d" % rtl)
    print("logic_gate_failures = %d" % gate)
    print("logic_model_failures = %d" % model_bench(folder))


if __name__ == "__main__":
    try:
        main()
    except (LogicError, model.BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print("logic: %s" % error, file=sys.stderr)
        sys.exit(1)
