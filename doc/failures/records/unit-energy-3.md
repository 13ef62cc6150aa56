# unit_toggle_energy, attempt 3: smaller flying capacitors and switches

Row: `unit_toggle_energy` (`signoff/glass_ladder.toml`), at most 2.6 pJ a unit
toggle.  Note: `doc/failures/unit-energy.md`.

Change, on scratch copies of gl_flycap and gl_hb: the flying capacitors and
both switches of every half-bridge scaled by 0.85 (the conductance had 29 %
of margin at ss), with the drawn shifter.

Figures (`unit_energy` at tt, ss_cold, ss_hot, ff_hot): 2.87, 2.59, 2.64 and
3.19 pJ, met at ss_cold only.  By the charge-flow arithmetic (0.556 mA over a
conductance 15 % lower, not simulated) it would take about 11 mV from layer
1's floor at 4.3 V.

Outcome: not kept.  Best figure as built: 2.84 pJ (ss_cold) to 3.49 pJ
(ff_hot) with the drawn shifter (`.ci/run` on commit 6f23eb7).  The
efficiency rows that this budget serves are met at every corner.
