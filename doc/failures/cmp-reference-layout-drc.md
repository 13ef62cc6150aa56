# Comparator reference network failed DRC when drawn as the tap's copy

Seen: the first GDS of gl_cmp with RREF as twelve string units and CREF as
the divider's 5 x 4 MIM array
(`signoff run signoff/gl_cmp.toml --only drc`) failed in both decks:
m1.2 at the two lower corners of RREF's tap ring, and m4.2 where the via
stack of the INPI net met the top-plate strap of the second MIM column.

Cause: the straps on the ring's sides began 0.24 um above its foot, whose
own strap ended 0.115 um above it, so each corner kept a 0.125 um notch of
metal 1.  The stack had its own 0.6 um square of metal 4, which stood
0.155 um from the column strap below the 0.5 um top-plate track.

Fix: metal 1 runs down each side into the foot's strap, and the stack uses
the track's own metal 4, which covers the via3 with its enclosure.  Both
decks then passed, and LVS matched with no further change.
