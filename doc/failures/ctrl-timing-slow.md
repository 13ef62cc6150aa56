# Controller setup slack at the slow Liberty view

Seen: `make flow` on the working tree of commit 15dcdd8 with the flow
(`flow/`, the stock ORFS flow on sky130_fd_sc_hd with CORNERS = slow fast
and a 5 % derate), and the same figures from the `logic_flow` bench of
`.ci/run` on commit 6307b4d.  Routed with no violation; hold slack +2.52 ns (slow) and
+0.26 ns (fast), setup slack +1.46 ns at the fast view, but -6.96 ns at the
slow view (row `flow_setup_slack_slow`).

The slow view is ss at -40 C and 1.28 V, the kit's only Liberty at or below
layer 1's floor of 1.32 V.  There a dfrtp_1 takes 2.3 ns from clock to Q,
a dfstp_1 up to 5.0 ns and an or3_1 3.9 ns, and the clock tree adds 1.4 ns
to the rising edge and 2.1 ns to the falling one.  What fails:

- every path from the comparator registers `cmp_q`, taken on the falling
  edge, to the rising-edge registers (`group`, `st`): -6.96 ns, with half a
  cycle to travel;
- the full-cycle paths from `group` through the pointer logic to `st`,
  which need 13.9 ns;
- CMP1..3 at the host, 3.1 to 4.6 ns late, since the clock latency and the
  clock-to-Q already pass the next rising edge.

The same routed block timed at other slow views gives the worst setup slack
listed below (not a gate, for the size of the miss).

| view | worst setup slack |
|---|---|
| ss, -40 C, 1.35 V | -3.22 ns |
| ss, -40 C, 1.40 V | -1.67 ns |
| ss, -40 C, 1.44 V | -0.87 ns |
| ss, 100 C, 1.40 V | -0.16 ns |
| ss, -40 C, 1.60 V | +0.47 ns |

Cause: the controller's logic is too deep for 100 MHz with cells at the
layer's floor, and the falling-edge capture of the comparators leaves the
trip half a cycle.  The whole-macro benches run the same synthesised netlist
at ss, -20 C with layer 1 at 1.37 V and above, where it works (every row of
those benches met on commit 6f23eb7); static timing at the floor and -40 C
is the stricter case, and it is not met.

Fix: not made.  Taking C1..C3 on the rising edge removes the half-cycle
paths but adds a cycle to the loop, which moves the ripple and the floor of
every whole-macro row; the full-cycle paths would still need shallower
logic (a registered pick, one-hot pointer).  The row stands on
`signoff/pending` with its figure.
