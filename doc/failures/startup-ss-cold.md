# No start-up at ss_cold

Seen: `.ci/run` on commit 9d5e400, bench startup at ss_cold (4.3 V, -20 C,
res and cap high, rows `startup_settle` and `startup_peak`): at the end of
the 1 us input ramp the layers stand at 1.14, 1.39 and 1.77 V, then layer 1
sinks under its 0.1 mA load to 0.93 V at 2.7 us, and the input draws no
current after the ramp.  The post script stops with "a layer is below
1.32 V at the end of the run", so both rows have no value at ss_cold.  The
other four corners settle at once (0 us) with a peak of 1.60 to 1.64 V.
The same deck with KLU's default pivoting (no `pivrel`) gave the same end,
so it is not the solver setting of the startup deck.  On commit a136c63,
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

Cause, as far as read: at slow, cold transistors the layer-1 logic needs
about 1.1 V to run at 100 MHz, and the passive split of the input during
the ramp leaves layer 1 just above that, so the first droop under load
stops the ladder for good.  Why the split is lower than on commit a136c63
(the shifters' bias paths between the layers are one candidate) was not
measured.

Fix: not made.  Start-up must not depend on the layer-1 logic running
below its slowest corner's supply: a clock-independent start (the units
toggled from the clock alone while RST_N is low), a split during the ramp
that gives layer 1 its third of the input, or a release of the ladder that
does not need layer 1 above 1.1 V.  The rows stand on `signoff/pending`.
