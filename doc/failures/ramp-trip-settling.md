# Ramp trip judged before the string had settled

Seen: row `ramp_trip` (dr4_ramp) at ss_cold gave 4.35 mV on the -0.1 V/us
ramp against 3 mV: the trip came 4.35 mV early, with the layer still above
the threshold that the tap ratio gives.  At tt it was 1.35 mV.

Cause: the bench, not the circuit.  The clocked comparator draws a mean
current from both of its inputs.  Referred to the layer, it moves the
reference side by 10 mV within about 60 ns (1 kOhm source) and the tap by as
much over about 300 ns (the string with its compensation capacitors).  The
ramps began after only 100 ns, when the two still differed by 3 to 4 mV,
and the post script judged each trip against the threshold from the tap
ratio, which leaves the comparator's own offset in the error.  In the
running macro the clock never stops, so both shifts are steady.

Fix: the layers are held for 1.2 us before the ramps, after which the two
shifts agree within 0.1 mV, and a fourth layer falls at -0.03 V/us; its trip
is the circuit's DC threshold, against which the three ramps are now judged
(commit d72fab7).
The threshold from the tap ratio and the static offset (0.15 to 0.74 mV over
the five corners) are still printed.  After the fix, `signoff sim
signoff/glass_ladder.toml dr4_ramp --corner
ss_cold,tt,ss_hot,ff_cold,ff_hot` gave 0 to 0.16 mV beyond one sample of
travel, and at most 1.75 mV between the comparator input and the ideal
divider.
