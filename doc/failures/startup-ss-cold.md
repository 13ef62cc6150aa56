# No start-up at ss_cold

Seen: `.ci/run` on commit 9d5e400, bench startup at ss_cold (4.3 V, -20 C,
res and cap high, rows `startup_settle` and `startup_peak`): at the end of
the 1 us input ramp the layers stand at 1.14, 1.39 and 1.77 V, then layer 1
sinks under its 0.1 mA load to 0.93 V at 2.7 us, and the input draws no
current after the ramp.  The post script stops with "a layer is below
1.32 V at the end of the run", so both rows have no value at ss_cold.  The
other four corners settle at once (0 us) with a peak of 1.60 to 1.64 V.
The same deck with KLU's default pivoting (no `pivrel`) and with the
sparse solver ended the same way, so it is not the solver setting of the
startup deck.  On commit a136c63,
before the shifter was redesigned for finding R3-1 and before the core was
drawn, startup settled at ss_cold (README of that commit).

What the waveforms show (a scratch copy of the ss_cold deck, 1.6 us, with
the clock, unit 0's start and phase lines and its shifter outputs saved):
RST_N stays low, because the host releases it only after layer 1 passes
1.2 V, so every unit should toggle every cycle.  From 0.8 to 1.0 us they
do, with layer 1 at 1.11 to 1.14 V.  When layer 1 falls below about
1.09 V, the clock buffer on layer 1 (sky130_fd_sc_hd__clkbuf_4) no longer
swings its output within a half period: clk1 reaches 0.73 V at 1.01 us and
0.59 V at 1.19 us, the controller stops (ST0 stays low from 0.97 us), no
unit toggles, and nothing lifts layer 1 again.

Cause, read from the inner nodes (the same 1.6 us deck run to 0.95 us with
VB, XS, XR, LQ and LQB of unit 0's layer-2 P shifter and layer-3 Q shifter
saved, `build/prof/dbg_stdiag`, and the same with gl_ls's schematic,
`build/prof/dbg_st_newsch`; not committed).  The shifter's XS and XR rest
at VB, which a bias pfet (MPB) holds one lvt threshold above VLO: 0.48 V at
ss, -20 C and a 1.1 V layer (DC).  During the input ramp every layer moves
up under the coupling capacitors of the shifters above layer 1, whose
inputs, the layer-1 phase lines, do not follow; the capacitors' current
flows out of VB through the restore resistors.  MPB, a standard-threshold
pfet of W 0.42 L 20 with its gate on VLO, gave only 0.023 uA at ss, -20 C
and 1.1 V (0.05 uA at 1.2 V), and 0.007 uA at 1.0 V, so it could neither
hold VB during the ramp nor lift it back afterwards through VB's 80 fF
(mostly the decoupling MCB).  At 0.835 us, with layer 1 at 1.14 V, VB of
the layer-2 shifter stood 0.065 V above its VLO and VB of the layer-3
shifter 0.225 V below its VLO, rising at about 0.7 V/us.  A phase-line
pulse then lifts XS or XR only to 0.67-0.74 V above VLO, too little for a
set or reset device to pull down the latch node against its pull-up: at
0.844 us XR of the layer-2 shifter reached 0.736 V and LQ stayed at
1.109 V.  The schematic cell's VB was as low (0.10 V above VLO at 0.84 us) and its
layer-2 shifter lost a reset at 0.873 us as well, yet that deck started
(layers 1.41, 1.44 and 1.45 V at 1.2 us): the schematic had no margin
either.
With the upper shifters stuck, the layers could not even out, layer 1 sank
below the 1.09 V at which the layer-1 clock buffer still swings, and
nothing recovered.

A unit bench (benches/unit_powerup.sp, bench `unit_powerup`) shows the same
without the macro: every node starts at 0, the input ramps to 4.3 V in
1 us, layer 1 follows a third of it up to 1.1 V and stays there, layers 2
and 3 share the rest, and the unit toggles every cycle from 0.75 us.  With
the old bias at ss_cold, 50 edges of the three shifter pairs were lost
during the ramp (0.8 to 1.0 us) and 13 after it; the layer-3 shifters never
recovered before 1.1 us.

Fix: MPB is an lvt pfet of W 0.84 L 20 (layout/gl_ls.tcl, xschem/gl_ls.sch):
0.25 uA at ss, -20 C and 1.1 V (11 times the old), 1.31 uA at tt and
1.5 V (0.24 uA before), 3.9 uA at ff, -20 C and 1.95 V (0.88 uA before).
Each figure is an operating point of MPB into the six MB fingers.  Attempts:

| MPB | bias at ss, -20 C, 1.1 V | unit_powerup at ss_cold: edges lost during / after the ramp | start-up at ss_cold |
|---|---|---|---|
| pfet_01v8 W 0.42 L 20 (before) | 0.023 uA | 50 / 13 (1.0 to 1.1 us) | no start: layers 1.14, 1.39, 1.77 V at 1.0 us (.ci/run on 9d5e400 and the scratch deck) |
| pfet_01v8_lvt W 0.42 L 20 | 0.124 uA | 32 / 1 (1.0 to 1.1 us) | starts: layers 1.405, 1.404, 1.490 V at 1.0 us (scratch deck); settle 0 us, peak 1.491 V (`signoff sim` of the startup bench) |
| pfet_01v8_lvt W 0.84 L 20 (kept) | 0.248 uA | 13 / 0 (1.0 to 1.2 us) | starts: settle 0 us, peak 1.459 V (.ci/run on 6f23eb7) |

The unit_powerup figures of the first two rows come from the bench's
first form, which ran to 1.1 us, on the cell extracted with the first lvt
bias (`build/prof/pu`) and on a scratch copy of it with MPB's model set
back to pfet_01v8 (`build/prof/pu_old`); the third from `signoff sim
signoff/glass_ladder.toml unit_powerup --corner ss_cold` on the files of
commit 6f23eb7.  The scratch
start-up of the first lvt row is the 1.6 us deck with MPB's model changed
in the extracted cell (`build/prof/st_lvt20`).

The first lvt attempt started the macro but still lost an edge after the
ramp in the unit bench, with the layer-3 shifters recovering only at the
ramp's end (1.0 us); twice the current recovers them by 0.9 us, 0.15 us after
the unit starts toggling.
The cost: at balanced loads at tt the 28 shifters draw 105 uW where they
drew 40 uW, and ctrl_power is 244 uW (178 uW before, limit 300 uW; .ci/run on
6f23eb7); load1's efficiency at tt fell from 58.5 to
57.2 %, and at ss_hot, the worst corner, from 49.5 to 49.3 %; gl_ls
takes 83 to 124 fJ an edge in its block bench where it took 71 to 93 fJ
(`ls_energy`, on `signoff/pending`), and the cell is 0.42 um taller
(688.97 um2, from 677.31).  `signoff run signoff/gl_ls.toml` passes
(DRC, LVS, delay 0.22 to 0.43 ns, no wrong state).

The case stands as a row: `chain_errors_power_up` (bench unit_powerup at
ss_cold) holds every shifter edge after the ramp; the edges lost during the
ramp are printed (`ls_errors_ramp`).  `.ci/run` on commit 6f23eb7: startup
settles at once at every corner (peak 1.459 V at ss_cold, 1.635 V at worst,
ff_hot), `chain_errors_power_up` is 0, and every shifter row of unit_chain
holds with 20 samples; the startup rows are off `signoff/pending`.
