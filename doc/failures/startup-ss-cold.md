# No start-up at ss_cold

Seen: `.ci/run` on commit 9d5e400, bench startup at ss_cold (4.3 V, -20 C,
res and cap high, rows `startup_settle` and `startup_peak`): at the end of
the 1 us input ramp the layers stand at 1.14, 1.39 and 1.77 V, then layer 1
sinks under its 0.1 mA load to 0.93 V at 2.7 us, and the input draws no
current after the ramp.  The post script stops with "a layer is below
1.32 V at the end of the run", so both rows have no value at ss_cold.  The
other four corners settle at once (0 us) with a peak of 1.60 to 1.64 V.
The same deck with KLU's default pivoting (no `pivrel`) and with the
sparse solver ended the same way, so it is not the solver setting of the
startup deck.  On commit a136c63,
before the shifter was redesigned for finding R3-1 and before the core was
drawn, startup settled at ss_cold (README of that commit).

What the waveforms show (a scratch copy of the ss_cold deck, 1.6 us, with
the clock, unit 0's start and phase lines and its shifter outputs saved):
RST_N stays low, because the host releases it only after layer 1 passes
1.2 V, so every unit should toggle every cycle.  From 0.8 to 1.0 us they
do, with layer 1 at 1.11 to 1.14 V.  When layer 1 falls below about
1.09 V, the clock buffer on layer 1 (sky130_fd_sc_hd__clkbuf_4) no longer
swings its output within a half period: clk1 reaches 0.73 V at 1.01 us and
0.59 V at 1.19 us, the controller stops (ST0 stays low from 0.97 us), no
unit toggles, and nothing lifts layer 1 again.

Cause, as far as read: the same 1.6 us deck with gl_ls swapped for its
schematic (the same circuit, without the drawn cell's parasitics) starts:
the layers stand at 1.34, 1.34 and 1.62 V at 1.0 us and 1.41, 1.44 and
1.45 V at 1.2 us; with the shifter of commit a136c63 they stand at 1.42,
1.43 and 1.45 V at 1.0 us.  With the extracted gl_ls the units toggle from
0.8 to 1.0 us, but the layers do not even out (1.14, 1.39 and 1.77 V at
1.0 us), so the toggles do not reach every switch: with layer 1 near
1.1 V, the phase lines' pulses no longer flip the drawn shifters of the
upper layers at slow, cold transistors.  unit_chain holds the drawn shifter
to no lost edge with layer 1 at 1.2 V, not lower.  Once layer 1 sags below
about 1.09 V the layer-1 logic stops as well, and nothing lifts it again.

Fix: not made.  The drawn shifter must flip from a phase-line pulse of
layer 1's level down to the lowest layer 1 that start-up passes through at
ss_cold (about 1.1 V), with its extracted loads, and unit_chain must hold
it there; start-up should also not need the layer-1 logic above its slow
corner's supply.  The scratch runs are 1.6 us copies of the ss_cold deck
(`build/prof/stdiag`, `st_newsch`, `st_oldls`, not committed).  The rows
stand on `signoff/pending`.
