# Controller setup slack at the slow Liberty view

Seen: `make flow` on the working tree of commit 15dcdd8 with the flow
(`flow/`, the stock ORFS flow on sky130_fd_sc_hd with CORNERS = slow fast
and a 5 % derate), and the same figures from the `logic_flow` bench of
`.ci/run` on commit 6307b4d.  Routed with no violation; hold slack +2.52 ns (slow) and
+0.26 ns (fast), setup slack +1.46 ns at the fast view, but -6.96 ns at the
slow view (row `flow_setup_slack_slow`, locked since; finding R4-1 of the
design review).

The slow view is ss at -40 C and 1.28 V, the kit's only Liberty at or below
layer 1's floor of 1.32 V.  There a dfrtp_1 takes 2.3 ns from clock to Q,
a dfstp_1 up to 5.0 ns and an or3_1 3.9 ns, and the clock tree adds 1.4 ns
to the rising edge and 2.1 ns to the falling one.  What failed:

- every path from the comparator registers `cmp_q`, taken on the falling
  edge, to the rising-edge registers (`group`, `st`): -6.96 ns, with half a
  cycle to travel;
- the full-cycle paths from `group` through the pointer logic to `st`,
  which needed 13.9 ns;
- CMP1..3 at the host, 3.1 to 4.6 ns late, since the clock latency and the
  clock-to-Q already passed the next rising edge.

The same routed block timed at other slow views gave the worst setup slack
listed below (not a gate, for the size of the miss).

| view | worst setup slack |
|---|---|
| ss, -40 C, 1.35 V | -3.22 ns |
| ss, -40 C, 1.40 V | -1.67 ns |
| ss, -40 C, 1.44 V | -0.87 ns |
| ss, 100 C, 1.40 V | -0.16 ns |
| ss, -40 C, 1.60 V | +0.47 ns |

Cause: the controller's logic was too deep for 100 MHz with cells at the
layer's floor, and the falling-edge capture of the comparators left the
trip half a cycle.

## What was ruled out

Measured for issue 13 on scratch copies of the RTL and the flow settings:

| change to the RTL of commit 371480d | what it gave |
|---|---|
| comparator register on the rising edge, so a trip acts a cycle later | the model (`gl_model_run`, load1, 3 us): layer 1's ripple 76.6 mV at ff_hot against 25.9 mV (row: 60 mV), 27.4 against 11.6 mV at tt |
| the trip from C1..C3 directly at the rising edge | the model's figures unchanged to the last digit; setup at the slow view -4.18 ns, worst path from a set flip-flop of the group (5.36 ns from its clock) |
| the same, the group in reset flip-flops, stored inverted | -1.50 ns, worst path from the group through the round-robin pick into `st` |
| the same, the pick and every next state worked out a cycle ahead for both trips | -3.12 ns on the pick's own path (or3_1 3.63 ns, o311a_1 3.35 ns); with stacked cells kept out, -3.20 ns through two mux2_4 of 2 ns each |

So no pipeline stage in the trip path (the loop may not gain a cycle), and
encoding alone does not close it.

## Fix

`rtl/gl_ctrl.sv` was restructured (the function is unchanged):

- C1..C3 are taken at the rising edge that ends their cycle, straight into
  the next-state logic; CMP1..3 are registered on that edge too.  The held
  levels hold until about 1 ns after it (row `held_level` now reads them
  2 ns before it).
- The round robin is a one-hot candidate register and one bit.  The pointer
  moves to pick + 1, which lies above the group unless the pick was unit 3,
  when it wraps to 0; so it can lie inside the group only at unit 0, and
  then the candidate is the first free unit.  After a trip the candidate
  shifts up one place (or becomes the new group's first free unit after
  unit 3); after a down run with the pointer at unit 0 it follows the group
  down.  No priority encoder and no pointer compare remain.
- The group is kept as its free units in reset flip-flops, and the pointer
  bit inverted, so that no set flip-flop is left.
- Every register's next value is worked out from registers for both values
  of the trip, which only selects.

Flow settings: the families of `synth/stacked_cells.txt` (three or more
devices in series, muxes, adders, or2 and and2) are kept out of synthesis
and repair, and of the macro's own synthesis too; the ports ST0..3 are not
buffered.  Each step, `make flow` on the working tree:

| step | slow setup | worst path at the slow view |
|---|---|---|
| new RTL, the stock cell set | -1.41 ns | C2 through an or3_4 of 4.40 ns into `candidate` |
| run ends kept as flip-flops, the stacked families kept out | -0.44 ns | C3 through two or2 of 2.1 ns each into `st` |
| or2 and and2 kept out as well | +0.13 ns | ST2: flip-flop and its output buf_2 (0.86 ns) against half a cycle |
| input ports alone buffered | +0.79 ns | ST3 |
| run ends decoded again (21 flip-flops, kept) | +0.78 ns | ST3; register to register +1.09 ns, from C1..C3 +1.05 ns |

The kept design: 21 flip-flops (18 before), all dfrtp_1; 1,018 transistors
in the macro's netlist (841 before, of the macro's 1,700 MOSFETs; now about
1,880).  In `.ci/run` on a clean clone of commit 81faa60 the `logic_flow`
bench gave no routing violation, setup +0.78 ns (slow) and +4.50 ns (fast),
hold +0.26 ns at both views: the four locked slack rows are met.  The RTL
bench, the gate-level reset test and the bench around the model pass (0
failures each), and over 400,000 cycles of random levels, resets and enables
in Icarus (a scratch bench, not kept) the new RTL's ST0..3 equalled those of
commit 371480d's RTL in every cycle.

## The macro

Layer 1 on load1 (1 mA on layer 1 alone, 3 us), before (commit 371480d,
`signoff sim signoff/glass_ladder.toml load1 --corner ss_hot,ff_hot` on its
files, and `.ci/run` on commit 6307b4d at tt) and after (`.ci/run` on a clean
clone of commit 81faa60):

| corner | minimum before | minimum after | ripple before | ripple after | efficiency before | efficiency after |
|---|---|---|---|---|---|---|
| tt | 1.3964 V | 1.3943 V | 8.1 mV | 21.3 mV | 57.2 % | 56.9 % |
| ss_hot | 1.3661 V | 1.3665 V | 5.6 mV | 4.9 mV | 49.3 % | 49.2 % |
| ff_hot | 1.3835 V | 1.3828 V | 40.0 mV | 41.6 mV | 57.3 % | 57.1 % |

The ss_hot and ff_hot figures before are those of `.ci/run` on commit
6307b4d to the last digit given there (1.3661 V, 40.03 mV, 49.34 %).

The controller's function is the same cycle for cycle, so the moves come
from the circuit around it: the trip is now taken at the rising edge, where
before a level that settled after the falling edge waited a cycle more; and
the controller draws a little more (the logic's share of the balanced power
61 uW, 57 before).  At tt the loop has more than one limit cycle (README,
section 14), and this change moved it from an 8 mV cycle to a 21 mV one
(ripples like those of the two runs with and without `bypass` in
`doc/failures/macro-runtime.md`); 1.2 us of load1 at tt, 4.5 V and -20 C
moved the other way, from 21.9 to 9.4 mV (`signoff sim
signoff/glass_ladder.toml load1_short --corner tt` on commit 371480d and on
the first cut of this controller, side by side).  Every locked row of the macro is met at every corner
(`.ci/run` on 81faa60); the stretch row of 30 mV ripple is still missed at
ff_hot alone.

The same load1_short runs, four of them at once for each commit, took 66.9
one-core minutes before and 70.1 with the first cut of this controller
(1,094 transistors, two flip-flops more than the kept one): 4.8 % more.  The
whole `.ci/run` on 81faa60 took 98 min and 759 one-core minutes (README,
section 9), against 104 min and 791 on commit 6307b4d on another machine of
the same kind.
