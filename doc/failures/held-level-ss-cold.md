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
high.  At the evaluation that starts at 621 ns, the down shifter receives a
reset (CMP2 falls to 0 within 1 ns), while Q2 dips to 1.335 V above VL and
returns high; Q2 falls only at the next evaluation, 631 ns.  At the falling
clock edge of 630 ns the check therefore reads Q2 "below" and CMP2 "not
below".

Cause, as far as read: with 2 mV of overdrive at slow, cold transistors the
comparator resolves close to the end of its evaluation, and the pulse on
its output that resets the down shifter is strong enough to flip the
shifter but not the comparator's own output latch.  The held level that the
controller registers followed the input one cycle before the comparator's
own latch did, so the controller saw the right decision; Q of rails 2 and 3
drives nothing in the macro.  Rail 1's Q is its CMP output, so the same
disagreement there would delay rail 1's decision by one cycle.

Fix: not made.  The comparator's output latch (or the pulse that sets it)
must flip on any pulse that flips the down shifter; this needs the latch's
pulse threshold compared with the shifter's at ss_cold over mismatch, which
was not done.  The row stands on `signoff/pending` with its figure.
