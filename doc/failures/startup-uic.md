# Start-up run four times slower than the others

Seen: the startup bench took 40 min at tt, and over an hour at the slow
corners, with about 12 Newton iterations a time point.

Cause: the deck started with `uic`.  The same start from an operating point
(VIN at zero, the layers held at zero by `.ic`) gives the same waveform, every
node at zero, and 3.5 iterations a point: 85 s against 392 s for the first
700 ns.

Fix: the startup deck starts from that operating point.

A second cause was found after that change: started from the all-zero
operating point, KLU keeps a pivot order that needs about 7 Newton iterations
a time point (1.4 us at tt: 49,079 iterations for 6,906 points, 595 s), where
the sparse solver needs 4.6 (30,748 for 6,666 points, 727 s, most of it in
factoring).  With KLU the slow and ff_cold corners ran past the 60 min
time-out.  The startup deck uses the sparse solver; the decks that start from
charged layers keep KLU.  In `.ci/run` on a clean clone of commit a136c63 the startup bench
took 19.8 to 26.2 min a corner, with 8 cores shared (README run table).
