# unit_toggle_energy, attempt 2: the shifters redesigned

Row: `unit_toggle_energy` (`signoff/glass_ladder.toml`), at most 2.6 pJ a unit
toggle.  Note: `doc/failures/unit-energy.md`.

Change: the shifters redesigned for finding R3-1
(`doc/failures/shifter-missed-edges.md`), with 12.5 fF coupling capacitors in
place of 18 fF and no pulse inverters; the bench drives the unit from a kit
flip-flop, as the controller does, and leaves the flip-flop's own energy out.

Figures (`signoff sim signoff/glass_ladder.toml unit_energy --corner
tt,ss_cold,ss_hot,ff_hot`): on the schematics (commit b7db836) 3.03, 2.74,
2.78 and 3.36 pJ (shifters 0.16 pJ at tt); with the drawn shifter, extracted,
and its latch pull-ups doubled for delay (commit 9815d78), 3.18, 2.87, 2.92
and 3.53 pJ (shifters 0.28 pJ at tt).

Outcome: kept for R3-1; the saving went back into the drawn shifter's wiring
and latch, and the row is still missed at every corner.
