# Rail 1 threshold drifted with the tester clock

Seen: in the trim bench the threshold of rail 1 moved more than those of rails
2 and 3 as the forced layer voltage changed.

Cause: the bench's clock stayed at 1.5 V whatever layer 1 was forced to, so
the comparator of layer 1 was clocked above its own supply.

Fix: the bench's clock amplitude follows layer 1.  A drift of about -14 mV on
rail 1 and -10 mV on rail 2 from 27 C to 100 C remains at ff; at ff_hot rail
1 ends 0.7 mV inside the 1.385 V floor without mismatch.  This is open.
