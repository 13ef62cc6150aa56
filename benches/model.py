#!/usr/bin/env python3
# ============================================================================
# model.py            block characterisation and the real-number model
# ============================================================================
"""Characterises the blocks at the corner, builds the model and runs it.

    model.py compare    parameters, the model and a transistor run of load1
    model.py floor      parameters and the model's own floor on load1

Every parameter of model/gl_model.sv comes from a simulation made here, in
$SIGNOFF_DIR, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import trim  # noqa: E402
from measure import MeasureError, load1, mean, read_wrdata  # noqa: E402
from unit_energy_post import crossings, integrate  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
CODE = 8                      # every rail's code in the load1 stimulus
SPLIT = 0.08                  # layers 2 and 3 above layer 1 in the transfer run, V
UNIT_WINDOW = (40e-9, 80e-9)
UNIT_TOGGLES = 4
UNIT_EDGES = [42.05e-9 + 10e-9 * n for n in range(UNIT_TOGGLES)]
UNIT_IDLE = (30e-9, 50e-9)
FULL_PERIOD = 20e-9           # a unit toggling every cycle
ON_VOLTS = 0.3
OVERDRIVE = 0.010             # layer below its threshold for the delay, V
ABOVE = 0.020                 # layer above its threshold for the bias currents, V
CLOCK_EDGE = 0.55e-9          # 50 % of the trim deck's first clock edge
IDLE_WINDOW = (10e-9, 30e-9)
FULL_WINDOW = (40e-9, 60e-9)
TRANSISTOR_STOP = 0.6e-6      # holds the load1 minimum (doc/model.md)
STEP_NS = 0.1
LONG_NS = 3000.0

BRIDGES = [
    ("xa0", "v(vl)", None), ("xb0", "v(vl)", None),
    ("xa1", "v(vh)", "v(vl)"), ("xb1", "v(vh)", "v(vl)"),
    ("xa2", "v(vin)", "v(vh)"), ("xb2", "v(vin)", "v(vh)"),
]

MODEL_SOURCES = ["rtl/gl_ctrl.sv", "model/gl_model.sv", "model/gl_model_run.sv"]
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class BenchError(Exception):
    """A simulation or measurement that cannot give a parameter."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def flatten(path):
    """Text of a project deck fragment, its $ROOT includes inlined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
            if match:
                lines.append(flatten(os.path.join(ROOT, match.group(1))))
            elif re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
                continue
            else:
                lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
    return "\n".join(lines)


def kit_cells(body):
    """Subcircuits of the kit's hd cells that body uses and the netlist lacks."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        present = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", body)) - present
    if not wanted:
        return ""
    with open(KIT_CELLS) as handle:
        library = handle.read()
    blocks = []
    for name in sorted(wanted):
        match = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % name, library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError("the kit has no cell %s" % name)
        blocks.append(match.group(0))
    return "\n".join(blocks)


def spice(folder, name, body):
    """Writes NAME.sp around body and runs it in batch; fails on any error."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("* %s\n.include %s\n.include %s\n%s\n%s\n.end\n"
                     % (name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kit_cells(body), body))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("%s: ngspice failed (exit %d), see %s" % (name, result.returncode, log))
    return text


def control(lines):
    return ".control\nset wr_singlescale\nset wr_vecnames\n%s\n.endc" % "\n".join(lines)


# ----------------------------------------------------------------------------
# One ladder unit: energy a toggle, transfer, switch timing, static current
# ----------------------------------------------------------------------------

def layer_currents(data):
    """Current that the blocks of each layer draw from its upper rail (A).

    The rails are held from ground, so a layer's current is what its own
    source gives plus what the layers above return into its rail; the unit
    flip-flop's supply (vlog) is the controller's, and is taken out."""
    i3 = -data["i(vvin)"]
    i2 = -data["i(vvh)"] + i3
    i1 = -data["i(vvl)"] + i2 - (-data["i(vlog)"])
    return [i1, i2, i3]


def switch_delay(data):
    """Mean time from the clock edge to the new phase's switches on (s)."""
    time = data["time"]
    delays = []
    for edge in UNIT_EDGES:
        for name, upper, lower in BRIDGES:
            low = data[lower] if lower else 0.0 * time
            n_on = data["v(xunit.%s.gn)" % name] - low
            p_on = data[upper] - data["v(xunit.%s.gp)" % name]
            ons = np.concatenate([crossings(time, n_on, ON_VOLTS, True), crossings(time, p_on, ON_VOLTS, True)])
            later = ons[(ons > edge) & (ons < edge + 8e-9)]
            if len(later) != 1:
                raise BenchError("%s: %d switch closings after the edge at %.2f ns"
                                 % (name, len(later), edge * 1e9))
            delays.append(later[0] - edge)
    return float(np.mean(delays))


def settling(transfer, c_fly, split):
    """alpha and the capacitor that carry `transfer` (A) at `split` (V) into layer 1.

    Two lower capacitors each meet layer 1 once a full period."""
    settled = transfer * FULL_PERIOD / (2 * c_fly * split)
    if not settled > 0:
        raise BenchError("no transfer into layer 1: %.1f uA at %.0f mV" % (transfer * 1e6, split * 1e3))
    return min(1.0, 2 * settled / (1 + settled)), c_fly * max(1.0, settled)


def unit(folder, vdd, c_fly):
    layer = vdd / 3
    probes = ("v(vin) v(vh) v(vl) i(vvin) i(vvh) i(vvl) i(vlog) "
              + " ".join("v(xunit.%s.gn) v(xunit.%s.gp)" % (name, name) for name, _, _ in BRIDGES))
    body = "\n".join([
        flatten(os.path.join(HERE, "unit_stage.inc")),
        ".option method=gear klu bypass=1",
        ".param v1 = %.6f v2 = %.6f v3 = %.6f" % (layer, layer, layer),
        "vvl  vl  0  {v1}",
        "vvh  vh  0  {v1+v2}",
        "vvin vin 0  {v1+v2+v3}",
        "vck  ck_raw  0 pulse(0 1 2n 100p 100p 4.9n 10n)",
        "vrst rst_raw 0 pwl(0 0 1n 0 1.1n 1)",
        ".save %s" % probes,
        ".tran 20p 80n",
        control([
            "run",
            "wrdata model_unit_equal.dat %s" % probes,
            "alterparam v2 = %.6f" % (layer + SPLIT),
            "alterparam v3 = %.6f" % (layer + SPLIT),
            "reset",
            "run",
            "wrdata model_unit_split.dat %s" % probes,
            "alterparam v2 = %.6f" % layer,
            "alterparam v3 = %.6f" % layer,
            "reset",
            "alter @vrst[pwl] = [ 0 0 1n 0 ]",
            "tran 20p 50n",
            "wrdata model_unit_idle.dat %s" % probes,
        ]),
    ])
    spice(folder, "model_unit", body)
    equal = read_wrdata(os.path.join(folder, "model_unit_equal.dat"))
    split = read_wrdata(os.path.join(folder, "model_unit_split.dat"))
    idle = read_wrdata(os.path.join(folder, "model_unit_idle.dat"))
    start, stop = UNIT_WINDOW

    def average(data, current):
        return mean(data["time"], current, start, stop)

    parameters = {}
    for k, (running, resting) in enumerate(zip(layer_currents(equal), layer_currents(idle)), start=1):
        static = mean(idle["time"], resting, *UNIT_IDLE)
        charge = (integrate(equal["time"], running, start, stop) - static * (stop - start)) / UNIT_TOGGLES
        if charge <= 0:
            raise BenchError("a toggle draws no charge from layer %d" % k)
        parameters["q_unit%d" % k] = charge
        parameters["i_unit_idle%d" % k] = static

    # Layer 1 gets from the lower capacitor pair what it no longer draws.  A
    # connection that settles alpha of its error moves alpha / (2 - alpha) of
    # C times the layers' difference each full period.  The swinging nodes'
    # own capacitance (bottom plates, switch junctions) moves charge too; where
    # the transfer exceeds what the flying capacitor can carry fully settled,
    # the model takes it as settled and adds that capacitance to c_fly.
    transfer = average(equal, layer_currents(equal)[0]) - average(split, layer_currents(split)[0])
    parameters["alpha"], parameters["c_fly"] = settling(transfer, c_fly, SPLIT)
    parameters["t_switch_ns"] = switch_delay(equal) * 1e9
    return parameters


# ----------------------------------------------------------------------------
# Rails: threshold at the load1 code, comparator delay, bias currents
# ----------------------------------------------------------------------------

def rails(folder, temp):
    deck = os.path.join(folder, "model_rails.sp")
    trim.write_deck(deck)
    session = trim.Session(deck, os.path.join(folder, "model_rails.log"))
    try:
        bench = trim.Bench(session)
        threshold = trim.thresholds(bench, [CODE] * 3, temp)
        delay = rail_delays(bench, threshold, temp, folder)
        bias = rail_currents(bench, threshold, temp, folder)
    finally:
        session.close()
    parameters = {}
    for k in (1, 2, 3):
        parameters["v_th%d" % k] = threshold[k - 1]
        parameters["t_cmp%d_ns" % k] = delay[k - 1] * 1e9
        parameters["i_rail%d" % k] = bias[k - 1]
    return parameters


def rail_delays(bench, threshold, temp, folder):
    """CLK rise to each CMP at the logic, the layer OVERDRIVE below its threshold (s)."""
    layers = [v - OVERDRIVE for v in threshold]
    path = os.path.join(folder, "model_delay.dat")
    bench.session.run(trim.levels(layers, [CODE] * 3, temp) + [
        "save v(vl) v(cmp1) v(cmp2) v(cmp3)", "tran 5p 9n",
        "set wr_singlescale", "set wr_vecnames", "wrdata %s v(vl) v(cmp1) v(cmp2) v(cmp3)" % path])
    data = read_wrdata(path)
    half = 0.5 * data["v(vl)"]
    delays = []
    for k in (1, 2, 3):
        rises = crossings(data["time"], data["v(cmp%d)" % k] - half, 0.0, True)
        if len(rises) != 1:
            raise BenchError("CMP%d rose %d times below its threshold" % (k, len(rises)))
        delays.append(rises[0] - CLOCK_EDGE)
    return delays


def rail_currents(bench, threshold, temp, folder):
    """Mean current of each layer's string, comparator and shifters, no trip (A)."""
    layers = [v + ABOVE for v in threshold]
    path = os.path.join(folder, "model_bias.dat")
    bench.session.run(trim.levels(layers, [CODE] * 3, temp) + [
        "save v(vl) v(cmp1) v(cmp2) v(cmp3) i(v1) i(v2) i(v3)", "tran 50p 40n",
        "set wr_singlescale", "set wr_vecnames", "wrdata %s i(v1) i(v2) i(v3) v(cmp1)" % path])
    data = read_wrdata(path)
    if np.max(data["v(cmp1)"][data["time"] > 10e-9]) > 0.5 * layers[0]:
        raise BenchError("layer 1 tripped above its threshold")
    # stacked sources: each carries its own layer's current
    return [-mean(data["time"], data["i(v%d)" % k], 10e-9, 40e-9) for k in (1, 2, 3)]


# ----------------------------------------------------------------------------
# Controller logic: idle and full-rate current; the flying capacitor
# ----------------------------------------------------------------------------

def controller(folder, vdd):
    """Logic current at idle and at full rate; the flying capacitor.

    Idle is EN low: the clock runs and no unit toggles.  Full rate is EN high
    with RST_N low, which toggles every unit every cycle.  The clock buffers
    drive what they drive in the macro, so their current includes it."""
    layer = vdd / 3
    lines = [
        ".option method=gear klu",
        "vvl vl 0 %.6f" % layer,
        "vlog lg vl 0",
        "vph  ph vl 0",
        "vck ck_s 0 pulse(0 %.6f 5n 100p 100p 4.9n 10n)" % layer,
        "rck ck_s ck 100",
        "rrst rst_n 0 1k",
        "ven en_s 0 pwl(0 0 30n 0 30.1n %.6f)" % layer,
        "ren en_s en 1k",
        "rc1 c1 0 1k",
        "rc2 c2 0 1k",
        "rc3 c3 0 1k",
        "xclkbuf ck 0 0 lg lg clk1 sky130_fd_sc_hd__clkbuf_4",
        "xclkinv clk1 0 0 lg lg clkb sky130_fd_sc_hd__clkinv_2",
        "xctrl clk1 rst_n en c1 c2 c3 st0 st1 st2 st3 cmp1 cmp2 cmp3 lg 0 gl_ctrl",
        # the rest of the clock's load, as in the macro: layer 1's comparator
        # and the two clock shifters up, each on its own supply
        "vcmp vc vl 0",
        "vref ref 0 0.75",
        "vtap tap 0 0.80",
        "xcmp ref tap clk1 dp dn cq vc 0 0 gl_cmp",
        "vvh vh vl %.6f" % layer,
        "vvin vin vh %.6f" % layer,
        "xls_clk2 clk1 clkb clk2 clkb2 vh vl 0 gl_ls",
        "xls_clk3 clk1 clkb clk3 clkb3 vin vh 0 gl_ls",
        "ccmp1 cmp1 0 20f",
        "ccmp2 cmp2 0 20f",
        "ccmp3 cmp3 0 20f",
    ]
    # each unit state drives its phase generator, on its own supply
    for u in range(4):
        lines.append("xphase%d st%d en p%d pb%d q%d qb%d ph 0 0 gl_phase" % (u, u, u, u, u, u))
        lines += ["c%s%d %s%d 0 15f" % (line, u, line, u) for line in ("p", "pb", "q", "qb")]
    lines += [
        "vac ftop 0 dc 0 ac 1",
        "xfly ftop 0 0 gl_flycap",
        ".save i(vac) i(vlog) v(st0) v(st1) v(st2) v(st3)",
        ".tran 50p 60n",
        control([
            "run",
            "wrdata model_ctrl.dat i(vlog) v(st0) v(st1) v(st2) v(st3)",
            "ac lin 1 1meg 1meg",
            "let c_fly = abs(imag(i(vac))) / (2 * 3.141592653589793 * 1e6)",
            "print c_fly",
        ]),
    ]
    text = spice(folder, "model_ctrl", "\n".join(lines))
    found = re.findall(r"^c_fly\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("model_ctrl: no flying capacitor value in the log")
    c_fly = float(found[0])

    data = read_wrdata(os.path.join(folder, "model_ctrl.dat"))
    half = 0.5 * layer
    for u in range(4):
        edges = np.concatenate([crossings(data["time"], data["v(st%d)" % u], half, True),
                                crossings(data["time"], data["v(st%d)" % u], half, False)])
        if np.any(edges < IDLE_WINDOW[1]):
            raise BenchError("unit %d toggled with EN low" % u)
        inside = edges[(edges > FULL_WINDOW[0]) & (edges < FULL_WINDOW[1])]
        if len(inside) != 2:
            raise BenchError("unit %d toggled %d times in two cycles at full rate" % (u, len(inside)))
    return {
        "i_logic_idle": -mean(data["time"], data["i(vlog)"], *IDLE_WINDOW),
        "i_logic_full": -mean(data["time"], data["i(vlog)"], *FULL_WINDOW),
        "c_fly": c_fly,
    }


# ----------------------------------------------------------------------------
# Host values of the load1 stimulus
# ----------------------------------------------------------------------------

def layer_capacitors():
    """The layer decoupling capacitors of the bench's host (benches/macro_dut.inc)."""
    text = flatten(os.path.join(HERE, "macro_dut.inc"))
    values = {}
    for name in ("cl1", "cl2", "cl3"):
        match = re.search(r"^%s\s+\S+\s+\S+\s+([0-9.]+)n\s*$" % name, text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError("macro_dut.inc: no %s in nF" % name)
        values[name] = float(match.group(1)) * 1e-9
    return [values["cl1"], values["cl2"], values["cl3"]]


def parameters(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    found = {"vdd": vdd, "step_ns": STEP_NS}
    for k, value in enumerate(layer_capacitors(), start=1):
        found["c_layer%d" % k] = value
    found.update(controller(folder, vdd))
    found["c_mim"] = found["c_fly"]
    found.update(unit(folder, vdd, found.pop("c_fly")))
    found.update(rails(folder, temp))

    # four unit stages' static current and the rail's own
    for k in (1, 2, 3):
        found["i_bias%d" % k] = found.pop("i_rail%d" % k) + 4 * found.pop("i_unit_idle%d" % k)
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        for name in sorted(found):
            if name != "c_mim":
                handle.write("%s %.9g\n" % (name, found[name]))
    return found


# ----------------------------------------------------------------------------
# The model
# ----------------------------------------------------------------------------

def build(folder):
    """Verilates the model into folder/obj; returns the binary."""
    objects = os.path.join(folder, "obj")
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-I" + os.path.join(ROOT, "model"), "--top-module", "gl_model_run", "-Mdir", objects,
               "-o", "Vgl_model_run"]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    binary = os.path.join(objects, "Vgl_model_run")
    if result.returncode != 0 or not os.path.exists(binary):
        raise BenchError("verilator failed, see %s" % os.path.join(folder, "verilator.log"))
    return binary


def run_model(binary, folder, name, loads, stop_ns, from_ns=None, cycles=False):
    """Runs the model on a load record [(time_ns, i1, i2, i3)]; returns its figures."""
    load_path = os.path.join(folder, name + "_loads.txt")
    with open(load_path, "w") as handle:
        for row in loads:
            handle.write("%.3f %.6e %.6e %.6e\n" % tuple(row))
    command = [binary, "+params=" + os.path.join(folder, "params.txt"), "+loads=" + load_path,
               "+stop_ns=%g" % stop_ns]
    if from_ns is not None:
        command.append("+from_ns=%g" % from_ns)
    if cycles:
        command.append("+cycles=" + os.path.join(folder, name + "_cycles.txt"))
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or "l1_min_v" not in figures:
        raise BenchError("model run %s failed, see %s.log" % (name, name))
    return figures


def transistor_load1(folder):
    """The load1 stimulus on the transistors for TRANSISTOR_STOP; layer 1's minimum."""
    body = "\n".join([flatten(os.path.join(HERE, "load1_stimulus.inc")),
                      ".option klu reltol=2e-3 bypass=1",
                      ".tran 0.5n %gu" % (TRANSISTOR_STOP * 1e6)])
    spice(folder, "model_load1", body)
    waves = read_wrdata(os.path.join(folder, "load1.dat"))
    if waves["time"][-1] < TRANSISTOR_STOP * 0.999:
        raise BenchError("the transistor run stopped at %.3f us" % (waves["time"][-1] * 1e6))
    return load1(waves, stop=TRANSISTOR_STOP)["l1_min_v"]


LOAD = 1e-3
PAIRS = [(1, 2), (1, 3), (2, 3)]


def compare(folder):
    found = parameters(folder)
    binary = build(folder)
    stop_ns = TRANSISTOR_STOP * 1e9
    model = run_model(binary, folder, "load1", [(0, LOAD, 0, 0)], stop_ns)
    long = run_model(binary, folder, "load1_long", [(0, LOAD, 0, 0)], LONG_NS)
    two = []
    for pair in PAIRS:
        loads = [LOAD if k in pair else 0.0 for k in (1, 2, 3)]
        two.append(run_model(binary, folder, "two_%d%d" % pair, [(0, *loads)], LONG_NS)["eff_pct"])
    measured = transistor_load1(folder)

    e_unit = sum(found["q_unit%d" % k] * found["vdd"] / 3 for k in (1, 2, 3))
    print("model_l1_min_v = %.5f" % model["l1_min_v"])
    print("transistor_l1_min_v = %.5f" % measured)
    print("l1_min_diff_mv = %.2f" % ((model["l1_min_v"] - measured) * 1e3))
    print("l1_min_err_mv = %.2f" % (abs(model["l1_min_v"] - measured) * 1e3))
    print("model_l1_min_long_v = %.5f" % long["l1_min_v"])
    print("model_eff_pct = %.3f" % long["eff_pct"])
    print("eff_two_pct = %.3f" % min(two))
    print("alpha = %.4f" % found["alpha"])
    print("c_mim_pf = %.3f" % (found["c_mim"] * 1e12))
    print("c_fly_pf = %.3f" % (found["c_fly"] * 1e12))
    print("g_eff_ms = %.3f" % (8 * found["c_fly"] * found["alpha"] / (2 - found["alpha"]) / FULL_PERIOD * 1e3))
    print("e_unit_pj = %.4f" % (e_unit * 1e12))
    print("t_switch_ns = %.4f" % found["t_switch_ns"])
    for k in (1, 2, 3):
        print("t_cmp%d_ns = %.4f" % (k, found["t_cmp%d_ns" % k]))
        print("v_th%d_v = %.5f" % (k, found["v_th%d" % k]))
        print("i_bias%d_ua = %.3f" % (k, found["i_bias%d" % k] * 1e6))
    print("i_logic_idle_ua = %.3f" % (found["i_logic_idle"] * 1e6))
    print("i_logic_full_ua = %.3f" % (found["i_logic_full"] * 1e6))


def floor(folder):
    """The model's own layer-1 floor on 3 us of the load1 stimulus."""
    parameters(folder)
    figures = run_model(build(folder), folder, "load1_long", [(0, LOAD, 0, 0)], LONG_NS)
    print("model_floor_v = %.5f" % figures["l1_min_v"])
    print("model_eff_pct = %.3f" % figures["eff_pct"])


def main(argv):
    folder = os.environ["SIGNOFF_DIR"]
    if argv == ["compare"]:
        compare(folder)
    elif argv == ["floor"]:
        floor(folder)
    else:
        raise BenchError("usage: model.py compare | floor")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, RuntimeError, ValueError, OSError, KeyError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
