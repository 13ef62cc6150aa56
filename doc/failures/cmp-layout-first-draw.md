# Comparator layout failed DRC at CREF, and its bench read one polarity

Seen: the first `signoff run signoff/gl_cmp.toml` failed DRC in both decks.
KLayout and Magic reported capm.2b and capm.11 at the via stack that joins
the top plate of CREF to the INPI bus, and m1.2 at the two vias from the VLO
rail up to the bottom plate.

Cause: the stack's metal 3 stood 0.87 um from the bottom plate and 1.07 um
from the capacitor, where unrelated metal 3 must keep 1.2 um and 1.34 um.
The two vias, 0.45 um apart, left a 0.09 um notch of metal 1 on each side of
the rail.

Fix: the stack moved 0.6 um further out (1.47 um and 1.67 um), and one metal 1
pad covers both vias.

Seen: the first `benches/gl_cmp_delay.sp` printed `delay_ns = 1.04` for the
schematic at tt while its own `delay_neg_ns` was 1.07 ns.

Cause: ngspice's `vecmax` takes one vector, so `vecmax(pos_ns, neg_ns)`
returned the first polarity, not the worse one.

Fix: both polarities go into one vector and `delay_ns` is its maximum.  The
fixed bench was also run once with INP left above INN in its second run and
once with INP below INN in its first; neither printed a figure.
