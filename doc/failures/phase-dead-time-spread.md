# Dead time spread over the corners

Seen: the first gl_phase, with an inverter delay line, gave 0.61-1.17 ns of
dead time over the corners; a poly resistor into MOS capacitors still spread
about 1.8 times (window 0.6-1.0 ns).

Cause: the cold corners pair with res high and slow PMOS, so a resistor delay
and an inverter delay move the same way.

Fix: NAND break-before-make with an NMOS critical edge, and a poly resistor in
series with a long NMOS, whose corner shifts oppose: 0.609-0.990 ns.  The
margin at each end is about 1 %, and mismatch has not been run.
