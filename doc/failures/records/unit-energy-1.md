# unit_toggle_energy, attempt 1: smaller half-bridge drivers

Row: `unit_toggle_energy` (`signoff/glass_ladder.toml`), at most 2.6 pJ a unit
toggle at tt, ss_cold, ss_hot and ff_hot.  Note: `doc/failures/unit-energy.md`.

Change: the tapered drivers of every half-bridge (gl_hb) cut so that their
own share of a toggle fell from 0.35 to 0.23 pJ.

Figures (`unit_energy` bench): 3.17 pJ a toggle at tt (2.39 switches, gates
and bottom plates, 0.58 phase generator, 0.20 shifters), about 2.8 pJ at the
slow corners.  The bottom plates (25.4 pF flying capacitors, 0.9 % bottom
plate) take about 1.08 pJ and the switch gates about 1.07 pJ of it.

Outcome: kept; the row is still missed at every corner.
