# Held level one cycle apart from the comparator's latch at ss_cold

Seen: `.ci/run` on commit 9d5e400, bench dr3_shift at ss_cold (row
`held_level`): one of 82 sampling instants gave CMP2 (the held level on
layer 1) different from Q2 (the latch of rail 2's comparator on layer 2).
The other four corners gave none, and the bench gave none at ss_cold on
commit 8a00079 with the comparator then being drawn, before its final
drawing (commit 39c5d9d).

What the waveforms show (`build/signoff/glass_ladder/spec/dr3_shift/ss_cold/dr3.dat`):
from 450 ns layer 2 is held 2 mV above its threshold (1.4002 V).  Up to
620 ns the comparator reads "below" every cycle, Q2 high and CMP2 held
high.  At the end of the evaluation from 615.5 to 620.5 ns (CLK2 high), the down
shifter receives a reset (CMP2 falls to 0 within 1 ns), while Q2 dips to
1.23 V above VL and returns high; Q2 falls only at the end of the next
evaluation, 631 ns.  At the falling
clock edge of 630 ns the check therefore reads Q2 "below" and CMP2 "not
below".

Cause, read from the inner nodes (a scratch copy of the ss_cold deck with
DP2, DN2, the comparator's OP, ON and QB and the down shifter's XS, XR and
VB saved, `build/prof/dr3dbg`, not committed; voltages above VL): with 2 mV
of overdrive the evaluation from 615.5 ns has not resolved when the clock
falls at 620.5 ns: ON stands at 0.46 V, OP at 0.76 V, and DN, the inverter
of ON, has crept up to 0.39 V.  The falling clock edge pushes ON down to
0.34 V through the precharge devices, and DN rises to 0.85-0.91 V for
about 0.75 ns (620.75 to 621.25 ns) before the precharge lifts ON again.
That pulse lifts the down shifter's XR from its 0.58 V rest to 1.00 V and
resets it (CMP2 falls within 1 ns), while the NOR latch's reset device
(M17, W 0.42 um) only pulls Q down to 1.23 V and lets it go.  In the next
evaluation ON is lower when the clock falls (0.42 V), DN reaches 1.26 to
1.32 V, and Q follows at 631 ns.  So the down shifter answered a pulse that the latch ignored: the
latch's input devices, at the minimum width, needed a longer or higher
pulse than the shifter did.

Fix: M17 and M21, the NOR latch's input devices, from W 0.42 to 1 um
(2.4 times), so that the DN (DP) pulse that flips the down shifter also
flips Q.  Drawn in place in layout/gl_cmp.tcl (same row, same pitch; the
cell's area is unchanged at 2166.2 um2); DRC and LVS pass.  With the
widened devices in the extracted cell the same scratch deck gave no
mismatch in 82 instants (58 trips, against 59), and `signoff sim
signoff/glass_ladder.toml dr3_shift --corner ss_cold` gave
`dr3_mismatches = 0` (82 instants, 58 trips).  `.ci/run` on commit
6f23eb7 gave no mismatch at any corner and cmp_delay 1.05 to 2.03 ns (as
before); the row is off `signoff/pending`.

This is a race between two readers of one undecided evaluation, so widening
the latch's inputs narrows the window of pulses that flip one reader and not
the other; it is not shown to close it for every pulse.  A structural fix,
the down shifter driven from the latch's own outputs, needs a QB port and
buffers in the comparator and was not made.
