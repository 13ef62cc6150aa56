# Shifters stopped with smaller phase drivers

Seen: with the phase outputs cut from 3/8 um to 2.4/6 um to save energy, the
capacitor-coupled shifters in the four-unit bench stopped flipping.

Cause: the coupled pulse depends on the edge rate of the driving line, which
loads six shifter inputs and its wire.

Fix: the 3/8 um drivers stay.
