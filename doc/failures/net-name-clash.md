# Comparator output shorted to two phase lines

Seen: the first 100 ns run of the whole macro at tt (load1 stimulus) with units 2
and 3 never entering phase Q in any layer, and their Q line resting at 0.45 V.
Layer 1 kept falling while units 0 and 1 switched normally.

Cause: in `spice/glass_ladder.spice` the held outputs of the layer-2 and layer-3
comparators were named `q2` and `q3`, the same names as the Q phase lines of
units 2 and 3, so each comparator latch fought a phase driver.

Fix: the comparator outputs are `cq2` and `cq3`.
