#!/usr/bin/env python3
# =============================================================================
# trim.py              binary-search trim of the three rails
# =============================================================================
import os
import subprocess
import sys

TRIM_TEMP = 27.0
TARGET = 1.40
LSB = 0.004
MID_CODE = 7
# the threshold search starts in the narrow window and falls back to the wide
# one for a rail outside it (each window's end checks cost two steps)
NARROW = (1.38, 1.42)
WINDOW = (1.32, 1.48)
RESOLUTION = 0.3e-3
PERIOD = 10e-9
STOP = 9e-9
# largest time step of the threshold bisection (the code search keeps the
# 50 ps print step): a threshold moves by one or two bisection steps, 0.16 to
# 0.3 mV, against the finer step (doc/failures/macro-runtime.md)
COARSE = '0 1n'

# range case: the input pair's offset, sigma of a W.L = 6 um2 lvt pair (gl_cmp)
PAIR_SIGMA = 3.0e-3

DECK = """* trim: rail thresholds in trim mode
.include {header}
.include {netlist}

*--- options
.options method=gear klu

*--- sources: forced layers through 10 ohm
VSS vss 0 0
V1  vl_d  0  DC 1.5
RL  vl_d  vl 10
V2  vh_d  vl DC 1.5
RH  vh_d  vh 10
V3  vin_d vh DC 1.5
RIN vin_d vin 10

*--- sources: layer-1 clock, references
VCK  ck_d  vss PULSE(0 1.5 0.5n 100p 100p 4.9n 10n)
RCK  ck_d  clk 100
VCKB ckb_d vss PULSE(1.5 0 0.5n 100p 100p 4.9n 10n)
RCKB ckb_d clkb 100
{references}
*--- sources: trim codes, levels of each layer
{codes}
*--- clock up to layers 2 and 3
XCK2 clk clkb clk2 clk2b vh vl vss gl_ls
XCK3 clk clkb clk3 clk3b vin vh vss gl_ls
CCK2 clk2b vl 5f
CCK3 clk3b vh 5f

*--- rails: string, comparator, decision down to layer 1
XT1 vl vss tap1 t1_3 t1_2 t1_1 t1_0 vss gl_trim
XC1 refc1 tap1 clk dp1 dn1 cmp1 vl vss vss gl_cmp
XT2 vh vl tap2 t2_3 t2_2 t2_1 t2_0 vss gl_trim
XC2 refc2 tap2 clk2 dp2 dn2 q2 vh vl vss gl_cmp
XD2 dp2 dn2 cmp2 cmp2b vl vss vss gl_ls
XT3 vin vh tap3 t3_3 t3_2 t3_1 t3_0 vss gl_trim
XC3 refc3 tap3 clk3 dp3 dn3 q3 vin vh vss gl_cmp
XD3 dp3 dn3 cmp3 cmp3b vl vss vss gl_ls

*--- loads: output pins
CO1 cmp1 vss 5f
CO2 cmp2 vss 5f
CO3 cmp3 vss 5f

*--- initial latch states
* Every latch starts each step in a set state: the clock shifters low, and
* every comparator's held output and decision shifter at "not below".  Left
* free, the operating point put them where the solver happened to land, and
* a decision near the threshold followed that (doc/failures/block-runtime.md).
.ic v(xck2.lq)=1.5 v(xck2.lqb)=3.0 v(xck3.lq)=3.0 v(xck3.lqb)=4.5
+ v(xd2.lq)=0 v(xd2.lqb)=1.5 v(xd3.lq)=0 v(xd3.lqb)=1.5
+ v(cmp1)=0 v(xc1.qb)=1.4 v(q2)=1.5 v(xc2.qb)=2.9 v(q3)=3.0 v(xc3.qb)=4.4

*--- probes
.save v(vl) v(cmp1) v(cmp2) v(cmp3)
.end
"""

LOWER = {1: 'vss', 2: 'vl', 3: 'vh'}


class Session:
    """One ngspice process; the mismatch draw holds for the whole run."""

    def __init__(self, deck, log):
        self.log = open(log, 'w')
        self.proc = subprocess.Popen(['ngspice', '-p', deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def run(self, commands):
        self.count += 1
        marker = 'STEP_DONE_%d' % self.count
        self.proc.stdin.write('\n'.join(commands + ['echo %s' % marker]) + '\n')
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)
        raise RuntimeError('ngspice ended early')

    def close(self):
        try:
            self.proc.stdin.write('quit\n')
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        self.proc.wait(timeout=30)
        self.log.close()


def levels(layers, codes, temp):
    """Commands that force the layers and set each rail's code at temp."""
    # the tester's clock swings with layer 1
    commands = ['option temp=%g' % temp,
                'alter @vck[pulse] = [ 0 %.6f 0.5n 100p 100p 4.9n 10n ]' % layers[0],
                'alter @vckb[pulse] = [ %.6f 0 0.5n 100p 100p 4.9n 10n ]' % layers[0],
                'alter v1 dc=%.6f' % layers[0], 'alter v2 dc=%.6f' % layers[1], 'alter v3 dc=%.6f' % layers[2]]
    for rail in (1, 2, 3):
        level = layers[rail - 1]
        for bit in range(4):
            high = (codes[rail - 1] >> bit) & 1
            commands.append('alter vt%d_%d dc=%.6f' % (rail, bit, level if high else 0.0))
    return commands


def write_deck(path, shift=0.0):
    """The bench's deck at path, every rail's input pair offset by shift (V)."""
    references = ''.join('VREF%d ref%d_d %s DC 0.75\nRREF%d ref%d_d ref%d 1k\nVOS%d ref%d refc%d DC %.6f\n'
                         % (k, k, LOWER[k], k, k, k, k, k, k, shift) for k in (1, 2, 3))
    codes = ''.join('VT%d_%d t%d_%d %s DC 0\n' % (k, b, k, b, LOWER[k]) for k in (1, 2, 3) for b in range(4))
    with open(path, 'w') as handle:
        handle.write(DECK.format(header=os.environ['SIGNOFF_HEADER'], netlist=os.environ['SIGNOFF_NETLIST'],
                                 references=references, codes=codes))


class Bench:
    def __init__(self, session):
        self.session = session
        self.unsettled = 0

    def decide(self, layers, codes, temp, largest_step=''):
        """Return each rail's CMP (True: layer below its threshold)."""
        commands = levels(layers, codes, temp)
        commands += ['tran 50p %.4gn %s' % (STOP * 1e9, largest_step),
                     'let n = length(v(vl)) - 1',
                     'let r1 = v(cmp1)[n] / v(vl)[n]',
                     'let r2 = v(cmp2)[n] / v(vl)[n]',
                     'let r3 = v(cmp3)[n] / v(vl)[n]',
                     'echo RESULT $&r1 $&r2 $&r3']
        lines = self.session.run(commands)
        for line in lines:
            if 'rror' in line and 'RESULT' not in line:
                raise RuntimeError('ngspice: %s' % line.strip())
        for line in lines:
            if line.startswith('RESULT'):
                values = [float(v) for v in line.split()[1:4]]
                for v in values:
                    if not -0.2 < v < 1.2:
                        raise RuntimeError('output out of range: %s' % line.strip())
                    # a read still between levels is a decision at the threshold itself
                    if 0.2 < v < 0.8:
                        self.unsettled += 1
                return [v > 0.8 for v in values]
        raise RuntimeError('no result from ngspice')


def search_codes(bench):
    """Each rail's smallest code whose threshold is above TARGET - LSB/2.

    The three rails are searched together, every layer forced to that level:
    each rail's string and comparator see only their own layer.  Two samples
    at tt (seed 3) gave the same codes and thresholds as a rail-by-rail search
    with the other two layers sharing the rest of a 4.5 V input."""
    low, high = [0] * 3, [15] * 3
    layers = [TARGET - LSB / 2] * 3
    while any(l < h for l, h in zip(low, high)):
        middle = [(l + h) // 2 for l, h in zip(low, high)]
        trips = bench.decide(layers, middle, TRIM_TEMP)
        for rail in range(3):
            if low[rail] >= high[rail]:
                continue
            if trips[rail]:
                high[rail] = middle[rail]
            else:
                low[rail] = middle[rail] + 1
    return low


def thresholds(bench, codes, temp):
    """Layer voltage where each rail's comparator starts to trip, all rails at once.

    The narrow window is tried first; if any rail's threshold lies outside it,
    the search starts again in the wide one.  Both end with the same
    resolution."""
    for window in (NARROW, WINDOW):
        low, high = [window[0]] * 3, [window[1]] * 3
        if all(bench.decide(low, codes, temp, COARSE)) and not any(bench.decide(high, codes, temp, COARSE)):
            break
    else:
        raise RuntimeError('a rail does not trip at %.3f V or trips at %.3f V' % WINDOW)
    while high[0] - low[0] > RESOLUTION:
        middle = [(l + h) / 2 for l, h in zip(low, high)]
        trips = bench.decide(middle, codes, temp, COARSE)
        for rail in range(3):
            if trips[rail]:
                low[rail] = middle[rail]
            else:
                high[rail] = middle[rail]
    return [(l + h) / 2 for l, h in zip(low, high)]


def shift_sigma():
    """Offset of every rail's input pair, in sigmas, from --shift-sigma N (range case)."""
    args = sys.argv[1:]
    if not args:
        return 0.0
    if len(args) != 2 or args[0] != '--shift-sigma':
        raise ValueError('usage: trim.py [--shift-sigma N]')
    return float(args[1])


def main():
    folder = os.environ['SIGNOFF_DIR']
    temp = float(os.environ['SIGNOFF_TEMP'])
    shift = shift_sigma() * PAIR_SIGMA
    deck = os.path.join(folder, 'trim_run.sp')
    write_deck(deck, shift)
    session = Session(deck, os.path.join(folder, 'ngspice.log'))
    try:
        bench = Bench(session)
        if shift:
            # range case: the search and the result, both at the trim condition
            trimmed = search_codes(bench)
            at_trim = thresholds(bench, trimmed, TRIM_TEMP)
        else:
            before = thresholds(bench, [MID_CODE] * 3, temp)
            trimmed = search_codes(bench)
            after = thresholds(bench, trimmed, temp)
    finally:
        session.close()

    if shift:
        for rail in (1, 2, 3):
            print('range_code_rail%d = %d' % (rail, trimmed[rail - 1]))
        for rail in (1, 2, 3):
            print('range_thr_v = %.5f' % at_trim[rail - 1])
        print('range_residual_lsb = %.3f' % max(abs(v - TARGET) / LSB for v in at_trim))
        return
    for rail in (1, 2, 3):
        print('code_rail%d = %d' % (rail, trimmed[rail - 1]))
    for rail in (1, 2, 3):
        print('thr_before_v = %.5f' % before[rail - 1])
    for rail in (1, 2, 3):
        print('thr_after_v = %.5f' % after[rail - 1])
    print('steps = %d' % session.count)
    print('unsettled_reads = %d' % bench.unsettled)

if __name__ == '__main__':
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError, subprocess.SubprocessError) as problem:
        print('trim: %s' % problem, file=sys.stderr)
        sys.exit(1)
