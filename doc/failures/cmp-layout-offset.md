# Comparator layout added offset through unequal wiring of X1 and X2

Seen: with the reference network drawn as the trim tap's copy,
`signoff sim signoff/glass_ladder.toml dr4_ramp --corner tt` put the DC
threshold of the extracted comparator 3.75 mV (`dr4_offset_mv`, at the
layer) above the threshold that the tap ratio gives.  The schematics give
0.45 mV on the same bench.

Cause: the drawn wiring loaded the pair's drains unequally.  X1 and X2 ran
on two m2 buses one above the other, X2's between TAIL and X1 and 0.6 um
from TAIL, so in `build/extracted/gl_cmp.spice` X2 had 1.45 fF to TAIL and
X1 0.75 fF, and 0.39 fF more than X1 in all.  OP and ON lie on channel
tracks at different heights, so the wires from the two rows to them
differed in length.  ON had 0.10 fF more to CLK than OP, and OP 0.08 fF
less to X1 than ON to X2.  The INPI bus ran over the ends of every strip of the pair,
X2's too.

Fix: X1 and X2 are drawn as mirror images.
- Their buses lie between two TAIL buses.  Every X wire, from the pair or
  down from the latch sources, runs through both X rows with a via on its
  own and a pad on the other, and has one TAIL wire beside it at the pair's
  pitch.  The precharge drains join the latch sources above the rail.
- Two VLO shields stand between the latch sources and the tail switch,
  whose drain (TAIL) and source (VLO) faced X1 and X2 unalike and left
  X1 0.05 fF more to TAIL and X2 0.05 fF more to VLO.
- In the channel each wire of OP, ON, Q and QB runs on to its twin's track,
  and each wire of CLK across both OP and ON.  The tail switch's gate
  steps over to the axis.
- The gate buses lie below the pair, each gate running through both.

In the extracted netlist each of X1, OP and DP now has the same
capacitance to every other net as its twin within 0.016 fF, and the totals
agree within 0.01 fF.  Q and QB count as twins there, except for X1 and X2,
whose wires cross both tracks alike: to Q, and to QB, they differ by
0.004 fF, and by 0.033 fF with Q and QB as twins.  On the same
bench `dr4_offset_mv` is 0.15 and `dr4_err_mv` 0.16.  The comparator's
delay in `signoff sim signoff/glass_ladder.toml cmpdelay --corner
tt,ss_cold` went from 1.41 and 2.00 ns to 1.42 and 2.03 ns.
