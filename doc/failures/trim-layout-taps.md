# Trim string layout lost its taps and wells

Seen: the first extraction of the drawn gl_trim (`signoff extract
signoff/gl_trim.toml`) left the sources of the four code inverters' NMOS on
nets of their own, and the GDS had no deep n-well, no substrate ring and no
p-tap row.

Cause: the script had set `units microns`.  The kit's helper procedures
(`sky130::deep_nwell_draw`, `subconn_guard_draw`, `subconn_draw`) read the box
through `magic::i2u`, which takes internal units, so each found its box too
small, printed a line on stderr and drew nothing.

Fix: the script keeps Magic's units internal and writes every coordinate with
its `um`.  DRC then found three faults, which were drawn again: the n-well of
the PMOS row did not reach past the ends of its n-tap row by the 0.18 um of
diff/tap.10, now by 0.28 um or more; the join of the MIM top plates sat
0.4 um above the plates (capm.11, capm.2b), now on the TAP track 1.5 um clear
of them; and MIM units 7.4 um apart broke the 1.34 um spacing from a MIM plate
to unrelated metal 3, now 7.9 um.
