# Shifter edge energy over the plan's 50 fJ

Seen: gl_ls takes 71 to 93 fJ an edge, drawn and extracted (`signoff run
signoff/gl_ls.toml`, commit 9815d78; tt 80, ss_cold 75, ss_hot 71, ff_cold 93,
ff_hot 90 fJ), against the plan's 50 fJ.  The bench counts what the phase line
puts into S and R and what the shifter's own layer supplies over one set and
one reset, with 12 fF of half-bridge input on OUT.  At tt that is 48 fJ from
the line and 112 fJ from the layer for the pair: the 12 fF output load takes
about 27 fJ, the bias 12 fJ, the latch and its wiring the rest.

Attempt 1: coupling capacitor from 8 to 18 fF so that DP could set the latch
(`shifter-weak-set.md`): 65 to 83 fJ on the old bench with ideal 100 ps
input edges and 10 fF loads.

Attempt 2: the pre-biased shifter of `shifter-missed-edges.md`, with 12.5 fF
coupling capacitors and no pulse inverters: the smaller capacitor is spent
again in the latch pull-ups, doubled to 0.84 um for a 0.44 ns worst delay,
in the bias (0.3 to 1.5 uA), and in the drawn wiring (about 15 to 20 fJ more
than the schematic).

Attempt 3: latch pull-ups back to 0.42 um, on the schematics
(`signoff sim` of `benches/gl_ls_drive.sp` at tt, ss_cold and ff_hot): 57 to
66 fJ against 61 to 73 fJ with 0.84 um, still over 50 fJ, while the drawn cell
then takes 0.64 ns at ss_cold against the 0.6 ns row.  Not kept.  A smaller
coupling capacitor would take margin from the set (the shifter fails below
about 3 fF at ss, -20 C and a 1.2 V layer), so it was not tried.

Later, for start-up at ss_cold, the bias device became an lvt pfet of
W 0.84 L 20 with eleven times the current at ss, -20 C
(`doc/failures/startup-ss-cold.md`): the block bench now gives 83 to 124 fJ
an edge (`.ci/run` on commit 6f23eb7), 71 to 93 fJ before.  The static bias
is a larger share of an edge's energy than before, and the start-up margin
is not given back for it.

The item stays on `signoff/pending`.  Since issue 13 it is the row
`ls_energy_block` of `signoff/gl_ls.toml` on the figure that `gl_ls_drive`
prints, with `out_of_reach` and one record an attempt
(`doc/failures/records/shifter-energy-1.md` to `-3.md`): it is still measured
and printed as unmet with its figure.
