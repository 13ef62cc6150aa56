# Unit toggle energy over budget

Seen: unit_energy prints 3.17 pJ a toggle at tt (2.39 switches, gates and
bottom plates, 0.58 phase generator, 0.20 shifters) and about 2.8 pJ at the
slow corners, against the plan's 2.6 pJ.

Cause: the bottom plates alone take about 1.08 pJ with 25.4 pF flying
capacitors and a 0.9 % bottom plate, and the switch gates about 1.07 pJ.

Attempt 1: the half-bridge drivers were cut from 0.35 to 0.23 pJ.

Attempt 2: the shifters were redesigned for finding R3-1
(`shifter-missed-edges.md`), with 12.5 fF coupling capacitors in place of
18 fF and no pulse inverters.  The bench now drives the unit from a kit
flip-flop, as the controller does, and leaves the flip-flop's own energy out.
On the schematics (commit b7db836), `signoff sim signoff/glass_ladder.toml
unit_energy --corner tt,ss_cold,ss_hot,ff_hot` gave 3.03, 2.74, 2.78 and
3.36 pJ (shifters 0.16 pJ at tt).  With the drawn shifter, extracted, and its
latch pull-ups doubled for delay (commit 9815d78), the same run gave 3.18,
2.87, 2.92 and 3.53 pJ (shifters 0.28 pJ at tt): the saving went back into
the shifter's wiring and latch.

Attempt 3: the flying capacitors and both switches of every half-bridge
scaled by 0.85 (the conductance had 29 % of margin at ss), on scratch copies
of gl_flycap and gl_hb, with the drawn shifter: 2.87, 2.59, 2.64 and 3.19 pJ.
It meets 2.6 pJ at ss_cold only.  By the charge-flow arithmetic (0.556 mA over
a conductance 15 % lower, not simulated) it would take about 11 mV from layer
1's floor at 4.3 V, so it was not kept.

Best figure: 2.87 pJ (ss_cold) to 3.53 pJ (ff_hot), as drawn.  The efficiency
rows, which this budget serves, are met at every corner, so the row stays on
`signoff/pending` with these three attempts.  Since issue 13 the row carries
`out_of_reach` with one record an attempt (`doc/failures/records/unit-energy-1.md`
to `-3.md`): it is still measured and printed as unmet with its figure.
