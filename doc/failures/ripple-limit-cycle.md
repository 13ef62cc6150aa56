# Layer 1 ripple over 60 mV at the fast corners

Seen: row `l1_ripple` (load1, 1.5 to 3 us) gave 80.2 mV at ff_cold and
62.5 mV at ff_hot against 60 mV, with K_UP = 2 and K_DOWN = 8; tt gave
38.9 mV.

Cause: a slow limit cycle of the proactive group, about 400 ns long.  After
a trip the layer answers a new group unit over several cycles, so trips run
on, and with K_UP = 2 the group grew by a unit every two of them, from 0 to 3
units within some 60 ns.  Layer 1 then rose to about 1.45 V at ff_hot
(1.47 V at ff_cold) while the group shrank by one unit every 8 quiet cycles,
fell through the threshold with an empty group, and began again.  At 4.7 V
on fast transistors one unit moves twice the charge it moves at ss, 4.3 V,
so each extra unit overshoots further.

Fix: K_UP = 4, the plan's upper bound (commit 14901b9); the group now fills in 16 cycles of
continuous trips (DR1's limit is 4 K_UP).  `signoff sim
signoff/glass_ladder.toml load1 --corner ff_hot,ss_cold` with K_UP = 4 gave
21.7 mV at ff_hot (layer 1 at least 1.380 V) and 19.9 mV at ss_cold (at least
1.353 V, against 1.348 V before); `--corner tt,ff_cold` gave 27.3 mV at tt
(38.9 mV before) and 34.1 mV at ff_cold.  The stretch row of 30 mV is still
missed at ff_cold.  `.ci/run` on commit a136c63 gave the same figures and
4.5 mV at ss_hot.
