# ls_energy_block, attempt 3: latch pull-ups back to 0.42 um

Row: `ls_energy_block` (`signoff/gl_ls.toml`), at most 50 fJ an edge.  Note:
`doc/failures/shifter-energy.md`.

Change, on the schematics: the latch pull-ups back to 0.42 um.

Figures (`signoff sim` of `benches/gl_ls_drive.sp` at tt, ss_cold and
ff_hot): 57 to 66 fJ against 61 to 73 fJ with 0.84 um, still over 50 fJ,
while the drawn cell then takes 0.64 ns at ss_cold against the 0.6 ns row
`ls_delay_block`.  A smaller coupling capacitor would take margin from the set
(the shifter fails below about 3 fF at ss, -20 C and a 1.2 V layer), so it
was not tried.

Outcome: not kept.  Later, for start-up at ss_cold, the bias device became
an lvt pfet of W 0.84 L 20 (`doc/failures/startup-ss-cold.md`): the block
bench gives 83 to 124 fJ an edge since (`.ci/run` on commit 6f23eb7), and
the start-up margin is not given back for it.
