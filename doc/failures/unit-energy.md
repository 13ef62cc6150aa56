# Unit toggle energy over budget

Seen: unit_energy prints 3.17 pJ a toggle at tt (2.39 switches, gates and
bottom plates, 0.58 phase generator, 0.20 shifters) and about 2.8 pJ at the
slow corners, against the plan's 2.6 pJ.

Cause: the bottom plates alone take about 1.08 pJ with 25.4 pF flying
capacitors and a 0.9 % bottom plate, and the switch gates about 1.07 pJ.

Fix so far: the half-bridge drivers were cut from 0.35 to 0.23 pJ.  The
conductance has 29 % margin at ss (9.0 mS against 7 mS), so the next step is
to shrink C and the switch widths together by about 0.85.  Open.
