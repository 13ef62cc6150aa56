# Shifters lost their edges at slow transistors below 100 C

Seen: the load1 stimulus at ss with res and cap low, 4.5 V, 27 C (outside the
locked corners) regulated until the first trip and then lost layer 1: it fell
from 1.41 V at 300 ns to 1.22 V at 550 ns and, over 3 us, below 0 V, while
layers 2 and 3 rose past 2.3 V.  The waveforms of unit 0 (first 1 us,
commit 28f99ff) show gl_phase driving its four lines rail to rail all along,
and each shifter's coupled node (XS, XR) taking a 0.7 to 0.8 V pulse at every
edge; but the layer-2 shifters of the unit stopped flipping at 390 ns and
the layer-1 ones at 410 ns, both P and Q latches then held high or low, so the
unit's switches stayed open.  Units dropped out one by one, and the layer-1
control on the falling layer (phase generators, controller, clock) could
not bring it back.

A block bench with the real drive chain (kit flip-flop, gl_phase, three
shifters on each line, one ladder unit; `benches/unit_chain.sp`) showed the
same at ss, res and cap low, -20 C, with layer 1 at 1.2 V and layers 2 and 3
at 1.65 V: no shifter flipped at all, on pulses of 0.7 V.  The old
`ls_delay` bench drove gl_ls from ideal 100 ps edges at equal layers, where
the pulse is larger, and passed.

Cause: the set and reset pull-downs (nfet_01v8_lvt, W 1.5 um) are driven from
XS and XR, which rested at VLO, and at ss and -20 C that device draws 4.4 uA
at 0.7 V and 27 uA at 0.8 V: its threshold is close to the whole coupled
pulse, which is at most about 0.6 of layer 1's swing.  A latch six times
weaker (L = 1 um) still did not flip, so the strength of the latch was not
the cause.

Fix: XS and XR now rest one lvt threshold above VLO, at a bias VB set inside
each shifter by a diode-connected lvt device (W 6 um) fed from a long PMOS
(W 0.42, L 20 um) and held by a 75 fF MOS capacitor.  VB is 0.47 V at ss,
-20 C and a 1.2 V layer, and 0.35 V at ff, 100 C and 1.95 V.  The set devices
(W 1 um) rest at a sixth of the diode's current density, 0.05 to 1 uA, and
a pulse of a few hundred mV turns them fully on.  The pulse inverters and the
clamps went, the coupling capacitors went from 18 to 12.5 fF, and the
resistors now return XS and XR to VB.  With complementary S and R the
charge that the two pulses push into VB cancels.

Margin, from the same chain at ss and sf, res and cap low, -20 C, layer 1 at
1.2 V and layers 2 and 3 at 1.95 V: the shifters still flip with 5 fF
coupling capacitors and fail at 2.9 fF.  In the chain bench at ss, res and
cap low, -20 C, the old shifter lost 48 edges at the 1.2 V layer (31 at
ss_cold's process and passives at -20 C) and the new one none.  The first
1 us of the load1 stimulus at ss, res and cap low, 4.5 V, 27 C now holds
layer 1 at 1.395 V or above with 17 mV of ripple.

The chain bench is a row of its own with 20 mismatch samples at ss_cold,
ff_hot and the crossing (rows `chain_*` of `signoff/glass_ladder.toml`), and
the load1 stimulus runs at the crossings as rows `l1_min_slow_low_rc`,
`l1_ripple_slow_low_rc`, `l1_min_slow_cold_high_vin` and
`l1_ripple_slow_cold_high_vin`.
