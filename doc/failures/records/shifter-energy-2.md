# ls_energy_block, attempt 2: the pre-biased shifter

Row: `ls_energy_block` (`signoff/gl_ls.toml`), at most 50 fJ an edge.  Note:
`doc/failures/shifter-energy.md`.

Change: the pre-biased shifter of `doc/failures/shifter-missed-edges.md`,
with 12.5 fF coupling capacitors and no pulse inverters.

Figures (`signoff run signoff/gl_ls.toml`, commit 9815d78, drawn and
extracted): tt 80, ss_cold 75, ss_hot 71, ff_cold 93, ff_hot 90 fJ.  At tt
48 fJ come from the line and 112 fJ from the layer for the pair: the 12 fF
output load about 27 fJ, the bias 12 fJ, the latch and its wiring the rest.
The smaller capacitor was spent again in the latch pull-ups, doubled to
0.84 um for a 0.44 ns worst delay, in the bias (0.3 to 1.5 uA) and in the
drawn wiring (about 15 to 20 fJ more than the schematic).

Outcome: kept; over 50 fJ.
