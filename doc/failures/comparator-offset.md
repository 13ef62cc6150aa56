# Threshold spread twice the budget

Seen: the trim bench with 3 mismatch samples at tt gave a threshold spread of
sigma 10 mV at the layer before trim.

Cause: the minimum-size latch NMOS of the StrongARM dominated its offset, not
the 6 um2 input pair.

Fix: latch NMOS at W 2 um, L 0.3 um, which brought sigma to 5.6 mV; the delay
at ss_cold rose from 0.98 to 1.27 ns, well inside 3 ns.
