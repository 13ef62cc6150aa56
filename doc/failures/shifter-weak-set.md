# Level shifter did not flip

Seen: gl_ls did not flip at ss_hot in its own delay bench, and later did not
set from the comparator's DP output in the trim bench (tt, and ss_hot with the
layers at 1.26-1.32 V).

Cause: the first latch was ratioed, and with a 30 kohm restore resistor the
coupled pulse decayed (tau about 0.35 ns at res low) before the weak lvt
pull-down beat the latch PMOS.  From DP the edge was slower and the source
swing lower, and about 7 fF on the coupled node left a pulse of 0.68 V.

Fix: a pulse inverter drives a PMOS pull-up on the other side of the latch,
so both sides move; the restore resistor is 80 um of res_high_po (tau about
1 ns); the coupling capacitor went from 8 to 18 fF, the set and reset
pull-downs from 1 to 1.5 um, and the DP/DN driver PMOS of gl_cmp from 1 to
2 um.  The larger capacitor puts the shifter at 65-83 fJ an edge against the
plan's 50 fJ, which is open.
