# ls_energy_block, attempt 1: a larger coupling capacitor

Row: `ls_energy_block` (`signoff/gl_ls.toml`), at most 50 fJ an edge of
gl_ls: what the phase line puts into S and R and what the shifter's own layer
supplies, half of one set and one reset, 12 fF on OUT.  Note:
`doc/failures/shifter-energy.md`.

Change: coupling capacitor from 8 to 18 fF, so that DP could set the latch
(`doc/failures/shifter-weak-set.md`).

Figures: 65 to 83 fJ an edge on the bench of the time (ideal 100 ps input
edges, 10 fF loads).

Outcome: kept for the set; over 50 fJ.
