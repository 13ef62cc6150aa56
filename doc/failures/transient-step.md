# Transients ten times slower than needed

Seen: the first transistor run of the controller took over 15 minutes for
1 us, and an early 2,000-transistor timing deck took 9 minutes for 200 ns.

Cause: ngspice takes the print step of `.tran` as the largest time step, so
`.tran 10p` forced 10 ps steps through the whole run.

Fix: the print step is 50 ps for block benches and 0.5 ns for the macro, and
the step follows the circuit's own edges.
