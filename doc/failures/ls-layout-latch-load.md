# Shifter layout too slow at ss, -20 C until its latch was packed

Seen: the first drawn gl_ls passed DRC and LVS, but
`signoff sim signoff/gl_ls.toml gl_ls_drive --corner ss_cold` gave a delay
of 0.79 ns on the extracted cell against the row's 0.6 ns, where the
schematic gives 0.34 ns.  The slow edge is the reset one: printed edge
by edge on the second layout below, S to OUT took 0.15 ns and R to OUT
0.60 ns.

Cause: on a reset, MRST pulls LQ down and LQB rises through the latch
PMOS of 0.42 um, which also charges the gates of OUT's inverter.  The first
layout followed the comparator's rows, with MB and MCB, both over 4 um
tall, in the middle of them, so LQ and LQB ran 9 um verticals and 11 um
tracks side by side and carried 6.2 fF of wiring each, 1.6 fF of it to
each other.  Deleting that wiring from the extracted netlist brought the
delay back to 0.33 ns; deleting the wiring of XS and XR changed it by
0.02 ns.  Each fF on LQB costs about 0.07 ns there.

Fix, in two steps:
- Rings shared between neighbours, the output inverters beside the latch,
  MB drawn as six unit fingers beside MSET and MRST, MCB and MPB moved to
  the top: 3.6 fF on LQB, 0.61 ns, still over.
- MSET and MRST moved to a lower row right below the latch NMOS, their
  drains running straight up into the latch's, the two latch halves side
  by side with the inverters outside them, LQB taken to its inverter on
  metal 1, and the p-row's n-well 0.16 um above the n-row's taps (the rule
  is 0.13 um): 3.0 fF on LQB and 0.55 ns at ss, -20 C.
