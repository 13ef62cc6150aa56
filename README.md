# glass-ladder

glass-ladder is a SKY130 hard macro that keeps three voltage-stacked 1.5 V core
layers on one 4.5 V input (4.3 to 4.7 V, -20 to 100 C) above a trimmed lower
bound of 1.40 V.  It is a 3:1 symmetric-ladder switched-capacitor converter that
moves only the load mismatch between the layers, so each layer stays above
1.32 V when one layer draws the whole 1 mA mismatch.  A StrongARM comparator on
each layer compares a trimmed string tap with a reference, and controller logic
on layer 1 switches the four ladder units: a proactive group toggles every
cycle, and each trip gives one more unit a toggle (hybrid single-bound control).

```
 VIN 4.5 --+-------------------------------------------------+
  layer 3  | gl_cmp+gl_trim <- REF3    gl_hb x8 (a2/b2)      | 4 gl_ladder_unit, each:
 VH  3.0 --+   | gl_ls down      ^ gl_ls up (P, Q)           |  column A: a0-C-a1-C-a2
  layer 2  | gl_cmp+gl_trim <- REF2    gl_hb x8 (a1/b1)      |  column B: b0-C-b1-C-b2
 VL  1.5 --+   | gl_ls down      ^ gl_ls up (P, Q)           |  P: a->(0,VL,VH) b->(VL,VH,VIN)
  layer 1  | gl_cmp+gl_trim <- REF1    gl_hb x8 (a0/b0)      |  Q: the other way round
 VSS 0   --+   +-> gl_ctrl (hd cells) -> gl_phase x4 -> gl_ls (replica) -> layer-1 drivers
           +-- CLK 100 MHz, RST_N, EN, TRIM1..3[3:0], CMP1..3
```

## 1. Results

The table below gives the figures of the specification's rows at the typical
corner (tt: 4.5 V, 27 C) and the worst of the five corners.  They were printed
by `.ci/run` (`signoff run signoff/glass_ladder.toml`) on a clean clone of
commit 81faa60, from transistor-level simulation of the whole macro with
the drawn core (gl_cmp, gl_trim, gl_ls) taken from its C-only extraction and
every other block from its schematic; every run writes its figures to
`build/signoff/glass_ladder/spec/values.csv`.  The model's two rows come
from the model bench of the same run (section 10), and the controller's rows
from its benches and flow (section 11).  `doc/datasheet.md` gives every row
with its corners.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| l1_min: layer 1 minimum, 1 mA on layer 1 (load1) | ≥ 1.32 V | 1.394 V | 1.367 V (ss_hot) | met |
| l1_min_typical: the same row at tt alone | ≥ 1.32 V | 1.394 V | tt only | met |
| l1_ripple: layer 1 ripple (load1) | ≤ 60 mV | 21.3 mV | 41.6 mV (ff_hot) | met |
| efficiency, 1 mA on layer 1 (load1) | ≥ 45 % | 56.9 % | 49.2 % (ss_hot) | met |
| trim_threshold after trim, 20 samples (trim) | 1.385 to 1.415 V | 1.3981 to 1.4020 V | 1.3966 V (ff_hot) and 1.4034 V (ff_cold) | met |
| trim_before, reported (trim) | none | 1.3748 to 1.4135 V | 1.3745 to 1.4141 V (ff_hot) | reported |
| cmp_delay at 10 mV, layer at 1.32 V (cmpdelay, extracted core) | ≤ 3 ns | 1.42 ns | 2.03 ns (ss_cold) | met |
| startup_settle after a 1 µs ramp (startup) | ≤ 1.5 µs | 0 µs | 0 µs at every corner | met |
| startup_peak (startup) | ≤ 1.95 V | 1.562 V | 1.637 V (ff_hot) | met |
| ctrl_power, balanced 1 mA loads (balanced) | ≤ 300 µW | 248 µW | tt only | met |
| model_agreement: model against transistors, layer 1 minimum on load1 (model) | ≤ 20 mV | 4.0 mV | 7.4 mV (ss_cold) | met |
| eff_two_layers: 1 mA on two layers, worst pair (model, stretch) | ≥ 60 % | 73.6 % | 65.9 % (ss_hot) | met |
| logic_rtl, logic_reset_gate, logic_model_bench: failed checks (logic) | 0 | 0, 0, 0 | run once | met |
| flow_route_drc: routing violations of the controller (logic_flow) | 0 | 0 | run once | met |
| flow setup slack, slow and fast views, 5 % derate (logic_flow) | ≥ 0 ns | +0.78 ns slow, +4.50 ns fast | run once | met |
| flow hold slack, slow and fast views, 5 % derate (logic_flow) | ≥ 0 ns | +0.26 ns slow, +0.26 ns fast | run once | met |

The cmp_delay figure is measured on layer 2's comparator with its string, CLK
from a 100 ps edge through 100 Ω, CLK rising 50 % to DP or DN 50 %; in the
macro the clock buffer's and clock shifters' slower edges make the decision
later.  The ctrl_power figure simulates gl_ctrl's kit cells from the kit's
SPICE netlists, without junction areas, in-cell or routed wiring, so its logic
share and total read low and the margin to 300 µW is smaller than shown.

The controller was redesigned on commit 81faa60 so that it meets timing at
the slow Liberty view (section 11, finding R4-1 of the review): the same
function, cycle for cycle, with the comparator levels taken at the rising
edge where they act.  Against commit 6307b4d layer 1's minimum moved by
-2.1 mV at tt and +0.4 mV at ss_hot, and the ripple at ff_hot from 40.0 to
41.6 mV; at tt the loop moved from its 8 mV limit cycle to its 21 mV one
(section 14), and the efficiency from 57.2 to 56.9 %
(`doc/failures/ctrl-timing-slow.md` gives the three corners before and after).
The macro starts at every corner since commit 6f23eb7: on 9d5e400 it did not
start at ss_cold, because the input ramp pulled the bias node of the upper
layers' shifters down and their bias current, 0.02 µA there, could not lift
it back; the shifter's bias is now an lvt device with 11 times that current
(`doc/failures/startup-ss-cold.md`, review entry C-1).  The stretch row of
30 mV ripple is missed at ff_hot (41.6 mV) and met at the other corners.  The
controller power at balanced loads splits into 61 µW of logic and clock
buffers (kit cell netlists without junction areas or wiring, so this share
reads low), 54 µW of comparators, 105 µW of shifters (their bias included) and
28 µW of strings; the phase generators are idle because no unit toggles.
At tt layer 1 sees 2.36 unit toggles a cycle with a proactive group of 2.05
units on average.
The project's own rows (each loaded layer alone, RST_N released under load,
the held comparator level, the ramp trip, the unit toggle energy, the drive
chain of the shifters with mismatch and during power-up, the trim range and the crossings of
finding R3-1) are given with their figures in the review table,
`doc/design_review.rst`.

Rows not met at some corner, and every part of the specification not built yet,
are listed with their figures in `signoff/pending`, which CI prints: the
unit toggle energy and the shifter's edge energy, both out of reach after
three recorded attempts and still measured and printed as unmet, and the CI
run time.

## 2. Set-up

The main job builds the leaf netlists and the controller, then signs the macro
off at every corner:

    make build && signoff run signoff/glass_ladder.toml

`make build` also draws the core from its Magic Tcl scripts (`layout/`) into
`build/layout/`.  `make core` signs off the three drawn cells (DRC in both
decks, LVS, C-only extraction and a row on each block alone) and runs the
comparator's delay bench on the extracted core at every corner; `make
pictures` draws the PNGs of section 6; `make crossings` runs the crossing
sweep of section 8.

The tests (measurement code on known waveforms, the model's equations, the
controller's benches in Icarus Verilog and Verilator, and the controller's
three benches as signoff runs them, the model characterised at tt):

    make test

`.ci/run` installs the Python packages, runs `make test` beside the sign-off
of every configuration, and prints `signoff/pending`.

The model, its records, the controller's flow and the datasheet:

    make model CORNER=ss_cold     # block characterisation, model and transistors on load1
    make model-records            # efficiency over load mixes, load-step histograms
    make flow                     # gl_ctrl through the stock OpenROAD flow
    make datasheet COMMIT=HASH    # doc/datasheet.md from the sign-off run in build/signoff

The specification's targets, each tried once as a new user would, with the
wall time of that try on this machine (8 cores):

| target | what it does | try | wall time |
|---|---|---|---|
| `make typ` | load1 (3 µs, 1 mA on layer 1) at tt; prints each layer's minimum and ripple and the efficiency | the same bench in `.ci/run` on a clean clone of 81faa60 (section 9) | 33.2 min |
| `make corners` | load1 at ss_cold, ss_hot, ff_cold and ff_hot, JOBS=4 at once | the same runs in that `.ci/run` | 46.4 min (ff_cold, the longest) |
| `make mismatch SEEDS=20` | the trim bench over 20 mismatch samples at every corner, trimmed and read at 27 C; prints each corner's and rail's thresholds before and after trim (min, mean, max, sigma) and the codes used | `make mismatch SEEDS=20 JOBS=2` on the working tree of commit 81faa60 before it was committed, not on a clean clone: a clean clone's try was stopped to leave the machine to the second `.ci/run` (its trim bench runs the same 100 simulations at the corners' own temperatures, 76 one-core minutes in section 9) | 37.8 min at JOBS=2 |
| `make trim SEED=7` | the seed's mismatch sample trimmed at 27 C at each corner's process and passives; prints corner, rail, code and threshold before and after trim | `make trim SEED=7` (JOBS=4) on a clean clone of 81faa60, beside a `.ci/run` of 7bda103 | 3.9 min |
| `make core` | DRC, LVS, C-only extraction and the block rows of the three drawn cells, then the comparator's delay on the extracted core at every corner | `make core` on the same clone, beside the same run | 2.1 min |
| `make model` | the model bench at CORNER (tt by default): every block characterised, the model and 0.6 µs of load1 on transistors | `make model` (tt) on the same clone, `make build` included, beside the same run | 12.6 min |
| `make datasheet COMMIT=HASH` | `doc/datasheet.md` from the sign-off run in `build/signoff` | `make datasheet COMMIT=7bda103` in the clean clone of a second `.ci/run` (7bda103: 108 min, SIGNOFF OPEN, the same 44 of 45 items met; the first tries above ran beside its first 20 min), which wrote `doc/datasheet.md`; on 81faa60's run it stopped, as it should, on `unit_toggle_energy`'s status 'error' (that run's `out_of_reach` named no record files, mended in 7bda103) | 5.7 s |

signoff draws no single mismatch sample, so `make trim SEED=7` runs the pair
that `--seed 7` draws (`--samples 2`, samples 70001 and 70002) and prints the
first alone: the second sample is simulated at every corner too, and not
printed, which doubles the target's simulation time; signoff's own summary,
which covers both, is left in `build/trim.log`.  The trim bench forces every
layer itself, so the corner's input supply reaches neither target; both run at
27 C (`--at temp=27`).  `tools/trim_table.py` prints the tables from the runs'
own output and fails, printing nothing, on any missing or garbled run.

`make trim SEED=7` printed, on that clone:

```
Mismatch sample 70001 (the first that --seed 7 draws): trim at 27 C, thresholds at 27 C.
A threshold is the forced layer voltage below which the rail's comparator trips; before trim is code 7, errors are from 1.40 V.

                        threshold              error       
corner   rail code   before V   after V  before mV  after mV
tt          1    8     1.3963    1.4004       -3.7      +0.4
tt          2    8     1.3973    1.4012       -2.7      +1.2
tt          3    6     1.4046    1.4005       +4.6      +0.6
ss_cold     1    8     1.3966    1.4007       -3.4      +0.7
ss_cold     2    8     1.3966    1.4004       -3.4      +0.4
ss_cold     3    6     1.4044    1.4005       +4.5      +0.6
ss_hot      1    8     1.3968    1.4009       -3.2      +0.9
ss_hot      2    8     1.3963    1.4002       -3.7      +0.2
ss_hot      3    6     1.4044    1.4004       +4.5      +0.4
ff_cold     1    8     1.3959    1.3999       -4.1      -0.1
ff_cold     2    8     1.3985    1.4023       -1.5      +2.3
ff_cold     3    6     1.4049    1.4007       +4.9      +0.7
ff_hot      1    8     1.3959    1.3999       -4.1      -0.1
ff_hot      2    8     1.3981    1.4020       -1.9      +2.0
ff_hot      3    6     1.4046    1.4007       +4.6      +0.7
```

## 3. Sign-off

The project needs the `signoff` command (`signoff help`), which judges every
figure against the locked rows of `signoff/glass_ladder.limits.toml`.  Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands on `signoff/pending`.

Other tools: ngspice 45, xschem, Magic, netgen, KLayout, Yosys (with
read_slang), Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3 with NumPy, matplotlib and pytest, and
the sky130A kit under `$PDK_ROOT`.

## 4. Ports

The ports of `glass_ladder` are listed below in their SPICE order.

| port | domain | function |
|---|---|---|
| VIN, VH, VL, VSS | rails | input (top of layer 3), the two inner rails, ground |
| CLK | layer 1 | 100 MHz clock; it must run whenever the layers carry load |
| RST_N | layer 1 | low: every unit toggles every cycle (free-running ladder); the proactive group is full at release |
| EN | layer 1 | low: every power switch open (trim mode, the tester forces every layer) |
| REF1, REF2, REF3 | layer k | reference, 0.75 V above the layer's lower rail |
| TRIM1_3..TRIM1_0, TRIM2_3..0, TRIM3_3..0 | layer k | static 4-bit trim code of each rail |
| CMP1, CMP2, CMP3 | layer 1 | held comparator levels, registered at CLK rising (the edge where they act, after their evaluation on the rising edge before): 1 while layer k was below its threshold |

## 5. Blocks

The leaf cells are xschem schematics in `xschem/`, netlisted at build time; the
levels above them are hand-written SPICE in `spice/`; the controller is
SystemVerilog in `rtl/`, synthesised to sky130_fd_sc_hd cells by `synth/`.

| cell | function |
|---|---|
| gl_hb | half-bridge with local interlock, NMOS 24 µm and PMOS 64 µm switches |
| gl_flycap | 25.4 pF cap_mim_m3_1 flying capacitor with its bottom-plate parasitic |
| gl_ladder_unit | six gl_hb and four gl_flycap, one ladder unit |
| gl_ls | capacitor-coupled set/reset level shifter, rising edges only; its coupled nodes rest one lvt threshold above the layer's lower rail |
| gl_cmp | StrongARM comparator, nfet_01v8_lvt pair of 6 µm² in common centroid |
| gl_trim | string of identical res_high_po units, 16 taps of 4 mV at the layer, compensated divider of 11 and 9 equal MIM units |
| gl_phase | non-overlapping phase generator, dead time 0.6 to 1 ns |
| gl_ctrl | comparator levels taken at CLK rising, unit states, proactive group (K_up = 4, K_down = 8), round robin as a one-hot candidate; 23 flip-flops, every next state worked out for both values of the trip |
| glass_ladder | the macro: 4 units, 4 phase generators, 28 shifters, 3 comparators and strings, controller |

## 6. Layout

The core is drawn in Magic Tcl, one short script a cell (`layout/`), each
cell in its own deep n-well so that one layout serves every layer.  The table
below gives each cell's area as `signoff run` of its configuration printed it
on commit 6f23eb7.

| cell | area | drawn |
|---|---|---|
| gl_cmp | 2166 µm² | input pair as one row of eight lvt fingers (W 1.5 µm, L 1 µm) in common centroid, A A B B B B A A, with a dummy at each end; the reference network from the string's own units (twelve L = 5 µm resistors, twenty 4.83 µm MIM units); X1/X2, OP/ON and DP/DN routed as mirror images |
| gl_trim | 5977 µm² | 64 identical res_high_po units in one row (62 in the string, a dummy at each end), the string's parts placed round the fine section's centroid; the lvt selector; the divider's 11 and 9 equal MIM units |
| gl_ls | 689 µm² | restore resistors of nine segments, mirrored, under the two equal MIM coupling capacitors; the rows mirrored about the centre line, the latch packed in the middle; the lvt bias device (W 0.84 µm, L 20 µm) along the top |

Each cell has a configuration of kind analog (`signoff/gl_cmp.toml`,
`gl_trim.toml`, `gl_ls.toml`) at the five corners and the crossing of finding
R3-1 (ss with res and cap low at 27 and -20 C), with one row on the block
alone: the comparator's delay at 10 mV overdrive with its layer at 1.32 V, the
string's LSB at the layer, and the shifter's delay from kit inverters of the
phase generator's strength.  The macro's configuration simulates the three
extracted cells in every bench.  Magic's C-only extraction already carries the
well junctions of each cell's devices (0.12 fF/µm² of p-well to deep n-well),
so nothing is added for them at the level above.

![gl_cmp](doc/layout/gl_cmp.png) ![gl_trim](doc/layout/gl_trim.png) ![gl_ls](doc/layout/gl_ls.png)

The pictures are made by `make pictures` (`layout/png.py`, KLayout) from the
GDS that `make build` writes; no GDS, Magic view or extraction is committed.

## 7. Benches

The benches are ngspice decks in `benches/`; Python post scripts read the
waveforms that a deck writes and print each figure as `name = number`.

| bench | set-up | figures |
|---|---|---|
| load1 | whole macro from layers charged to VIN/3, 1 mA on layer 1 alone, 3 µs | each layer's minimum and ripple, efficiency (1.5 to 3 µs, stored layer energy taken out) |
| load1_short | the load1 stimulus for 1.2 µs, at the crossings of finding R3-1 | layer 1's minimum, its ripple over 0.6 to 1.2 µs, efficiency |
| startup | every node at 0, VIN ramped in 1 µs, 0.1 mA on layer 1, a host reset released 50 ns after layer 1 passes 1.2 V, 2.7 µs | settle time after the ramp, peak layer voltage |
| balanced | 1 mA on every layer, 1.2 µs | power of comparators, strings, phase generators, shifters and logic, read through their supply straps |
| alone | 1 mA on layer 2 alone for 0.8 µs, then on layer 3 alone for 0.8 µs | minimum of the loaded layer |
| reset | 1 mA on layer 1, RST_N low from 0.3 to 1.3 µs, 0.7 µs after release | peak, recovery and minimum after release |
| cmpdelay | the extracted gl_trim selecting its tap into the extracted gl_cmp, an extracted down shifter as load, layer at 1.32 V, 10 mV overdrive | delay, worse polarity |
| trim | string, comparator and down shifter of every rail with the layers forced; binary search on the code at 27 C, thresholds at the corner | thresholds before and after trim |
| trim_range_up, trim_range_down | trim with every input pair's offset shifted by +4 and -4 sigma | codes, residual after trim in LSB |
| unit_chain | kit flip-flop, gl_phase, three gl_ls a phase line and one ladder unit, at equal layers with 5 V/µs of common-mode slew and with layer 1 at 1.2 V | lost or added edges, shifter delay, dead time over the worst skew, switch overlap |
| unit_powerup | the unit_chain stage with every node at 0, VIN ramped to the corner's input in 1 µs, layer 1 following a third of it up to 1.1 V, layers 2 and 3 sharing the rest, the unit toggling from 0.75 µs, 1.2 µs (about 2 min at ss_cold) | lost or added shifter edges after the ramp (the row) and during it |
| unit_energy | one unit with its shifters and phase generator, layers held | energy of a unit toggle, dead time, switch overlap |
| dr3_shift | rail 2's string, comparator and down shifter at the stacked rails | held level against the comparator, 2 ns before each rising edge, where the controller takes it |
| dr4_ramp | string, comparator and down shifter, the layer held 1.2 µs, then ramped through the threshold at -0.7, -0.1 and +0.7 V/µs; a fourth ramp at -0.03 V/µs gives the circuit's DC threshold | each trip against the DC threshold, beyond one sample of travel |
| model | command: every block characterised at the corner, the real-number model built and run on the load1 stimulus, and 0.6 µs of the same stimulus on the transistors (section 10) | layer 1's minimum of both and their difference, the model's efficiency with two layers at 1 mA (worst pair) |
| model_floor | command: the same characterisation and 3 µs of the model on load1 | the model's layer-1 floor |
| logic | command: the controller's RTL bench and the same bench on the synthesised netlist in Icarus (the reset test fails on any unknown output), and the self-checking bench around the model | failed checks of each |
| logic_flow | command: the stock OpenROAD flow on gl_ctrl (section 11) | routing violations, setup and hold slack at the slow and fast views |
| cmp_noise | the extracted gl_cmp and gl_trim at the start of an evaluation, `.noise` over 1 Hz to 1/(2 t) of its delay | the comparator's noise at its input and at the layer, an estimate |

The drawn cells' own configurations have one bench each: `gl_cmp_delay` (the
comparator alone at 10 mV), `trim_lsb` (the string's steps at the layer) and
`gl_ls_drive` (the shifter driven by kit inverters of the phase generator's
strength, with the energy of an edge).

The bench reference is 0.75 V above each layer's lower rail, fed through
1 kΩ; the macro benches set every rail's trim code to 8 (threshold 1.402 V at
tt without mismatch).  The macro benches feed CLK through 100 Ω with 100 ps
edges and RST_N and EN through 1 kΩ, at the level of layer 1.

## 8. Crossings

The locked corners pair slow transistors with the lowest input and fast ones
with the highest.  `make crossings` (`sweep/crossings.toml`, outside CI) runs
each block's shortest bench and 1.2 µs of the load1 stimulus once at every
crossing that the specification's ranges allow: ss and ff at 4.3 and 4.7 V,
at -20, 27 and 100 C, each with res and cap low and high, and sf and fs at
both temperatures for the comparator, shifter and phase generator, and
since commit 6f23eb7 the shifters' power-up bench.  Its table,
`doc/crossings.md`, was made on commit 6f23eb7 with the drawn core extracted
(`tools/crossing_table.py`), with the power-up row from a later `signoff sim
sweep/crossings.toml unit_powerup` on commit 9cbb5d6, and every row holds at
every crossing that it names.  The power-up row leaves out sf at -20 C,
where the unit stage's kit flip-flop stops toggling with its layer at 1.1 V.
The only failure found outside the locked corners, the shifter at slow
transistors with low passives below 100 C (finding R3-1), was fixed before
the first sweep (commit 8a00079); its cases stand as rows of the macro's
configuration.  The sweep was not run again for the controller of commit
81faa60 (about 50 minutes of the whole machine, which this change did not
have): its table is of the controller before.  What stands in for it: the
crossing rows of R3-1 in `.ci/run` on 81faa60, among them ss with low
passives at -20 C, the slowest logic that CI runs (layer 1 at least
1.391 V there), and the controller's own timing at the kit's slowest view
below layer 1's floor (section 11).

## 9. Run times

The table below is the run table that `.ci/run` printed on a clean clone of
commit 81faa60 (`python3 tools/run_table.py build/signoff/NAME`): each
run's wall time on one core, from the first and last file times of its
folder, with 8 cores shared by the runs.  The trim bench runs one ngspice
session a mismatch sample.  Two runs of another checkout's load1 ran beside
it at the lowest priority (nice 19), taking what the sign-off left idle.

```
bench        corner   runs longest min  core min
alone        ff_cold     1        17.8      17.8
alone        ff_hot      1        15.1      15.1
alone        ss_cold     1        17.6      17.6
alone        ss_hot      1        17.4      17.4
alone        tt          1        17.8      17.8
balanced     tt          1        13.9      13.9
cmp_noise    ff_cold     1         0.1       0.1
cmp_noise    ff_hot      1         0.2       0.2
cmp_noise    ss_cold     1         0.2       0.2
cmp_noise    ss_hot      1         0.2       0.2
cmp_noise    tt          1         0.2       0.2
cmpdelay     ff_cold     1         0.3       0.3
cmpdelay     ff_hot      1         0.3       0.3
cmpdelay     ss_cold     1         0.3       0.3
cmpdelay     ss_hot      1         0.3       0.3
cmpdelay     tt          1         0.3       0.3
dr3_shift    ff_cold     1         0.7       0.7
dr3_shift    ff_hot      1         0.7       0.7
dr3_shift    ss_cold     1         0.7       0.7
dr3_shift    ss_hot      1         0.6       0.6
dr3_shift    tt          1         0.7       0.7
dr4_ramp     ff_cold     1         6.4       6.4
dr4_ramp     ff_hot      1         5.8       5.8
dr4_ramp     ss_cold     1         7.3       7.3
dr4_ramp     ss_hot      1         6.1       6.1
dr4_ramp     tt          1         6.6       6.6
load1        ff_cold     1        46.4      46.4
load1        ff_hot      1        36.2      36.2
load1        ss_cold     1        27.7      27.7
load1        ss_hot      1        33.6      33.6
load1        tt          1        33.2      33.2
load1_short  ss_cold_vdd_4.5    1        11.9      11.9
load1_short  ss_cold_vdd_4.7    1        10.5      10.5
load1_short  ss_hot_temp_-20_vdd_4.5    1        12.1      12.1
load1_short  ss_hot_temp_27_vdd_4.5    1        12.7      12.7
logic        tt          1         2.6       2.6
logic_flow   tt          1         2.4       2.4
model        ff_cold     1        10.7      10.7
model        ff_hot      1         9.6       9.6
model        ss_cold     1         9.5       9.5
model        ss_hot      1        10.5      10.5
model        tt          1        10.6      10.6
model_floor  ss_hot      1         1.8       1.8
reset        ff_cold     1        25.6      25.6
reset        ff_hot      1        20.3      20.3
reset        ss_cold     1        19.7      19.7
reset        ss_hot      1        22.6      22.6
reset        tt          1        22.0      22.0
startup      ff_cold     1        24.9      24.9
startup      ff_hot      1        21.7      21.7
startup      ss_cold     1        26.0      26.0
startup      ss_hot      1        26.4      26.4
startup      tt          1        23.4      23.4
trim         ff_cold    20         1.0      16.2
trim         ff_hot     20         0.8      14.2
trim         ss_cold    20         1.0      15.2
trim         ss_hot     20         0.9      14.0
trim         tt         20         1.1      16.9
trim_range_down ff_hot      1         0.3       0.3
trim_range_down ss_cold     1         0.3       0.3
trim_range_down tt          1         0.3       0.3
trim_range_up ff_hot      1         0.3       0.3
trim_range_up ss_cold     1         0.3       0.3
trim_range_up tt          1         0.3       0.3
unit_chain   ff_hot     20         0.3       6.4
unit_chain   ss_cold    20         0.4       7.0
unit_chain   ss_hot_temp_-20   20         0.4       6.7
unit_energy  ff_hot      1         1.8       1.8
unit_energy  ss_cold     1         1.9       1.9
unit_energy  ss_hot      1         1.8       1.8
unit_energy  tt          1         1.8       1.8
unit_powerup ss_cold     1         1.1       1.1
all                    224                 759.0
```

The drawn cells' configurations took 12 s (gl_cmp), 20 s (gl_ls, its planted
fault included) and 10 s (gl_trim), and the macro's 98 min, of which the
three planted faults took the last 106 s; `make test` ran beside them.  So
`signoff run` of every configuration took 98 min on 8 cores and the whole
`.ci/run` 99 min, with 759 one-core minutes (104 min and 791 on commit
6307b4d, on another machine of the same kind).  The new controller has
1,018 transistors where the old one had 841 (the macro about 1,880 MOSFETs
where it had 1,700); 1.2 µs of load1 at tt, four runs at once for each,
took 4.8 % more one-core time with its first cut of 1,094 transistors than
with the old controller (`doc/failures/ctrl-timing-slow.md`).  The
whole-macro benches take 557 of the 759 minutes.  Both totals are over the
40 min and 280 one-core minutes that CI should take, and the model bench
takes 9.5 to 10.7 min a corner, over the 10 min it should at tt, ss_hot and
ff_cold.  The three attempts to cut the macro's time are recorded in
`doc/failures/macro-runtime.md` and `doc/failures/block-runtime.md`, and the
item stands on `signoff/pending` as `runtime`.

## 10. Model

The real-number model (`model/gl_model.sv`, Verilator) holds the ladder's
charge equations with the controller's RTL inside it unchanged; its
equations, parameters and limits are in `doc/model.md`.  Each unit toggle
settles a share alpha of every flying capacitor's error to the layer that it
now spans, in one update a unit and phase; each layer integrates its 1 nF
against its load; each comparator trips on its layer at the clock edge with
its threshold and delay; each toggle draws its measured charge from the
three layers, and the controller its idle and full-rate currents.  The model
bench measures every parameter at the corner from block simulations of the
netlist that the sign-off uses: one unit with its real drive chain (energy a
toggle, transfer, switch timing), each rail's string, comparator and down
shifter (threshold at code 8, delay at 10 mV, bias current), the synthesised
controller (current at idle and full rate) and the flying capacitor.  It
then runs the model and the transistors on the load1 stimulus; the
transistor run is 0.6 µs long, which holds layer 1's minimum within 1.5 mV
at every crossing of the sweep on commit 6f23eb7 (the plan's 1.2 µs would
take about 15 min a corner).  In `.ci/run` on a clean clone of commit
81faa60 the model bench took 9.5 to 10.7 min a corner and gave the figures
below.

| corner | model (V) | transistors (V) | difference (mV) | two layers, model (%) |
|---|---|---|---|---|
| tt | 1.3920 | 1.3960 | -4.0 | 73.6 |
| ss_cold | 1.3710 | 1.3784 | -7.4 | 66.8 |
| ss_hot | 1.3604 | 1.3675 | -7.0 | 65.9 |
| ff_cold | 1.3846 | 1.3899 | -5.2 | 76.7 |
| ff_hot | 1.3805 | 1.3828 | -2.3 | 74.0 |

The self-checking bench around the model (`tb/gl_model_tb.sv`) loads each
layer alone with 1 mA and then makes 200 random steps of every layer's load
(0 to 2 mA, mismatch at most 1 mA); it checks every 0.5 ns that no layer
falls below 1.32 V, every cycle that the group size is what K_up = 4 and
K_down = 8 give from the held comparator levels, that each loaded layer
makes the group grow and that it empties again, and that no unit toggles
twice in a cycle.  The row `model_floor` holds the model's own floor at
ss_hot, where the floor rests on the least conductance at the lowest input.

`make model-records` writes the model's long records, `doc/model/efficiency.csv`
(every mix of 0 to 1 mA a layer in quarter steps) and `doc/model/histogram.csv`
(each layer's lowest level in every cycle of 1 ms of random load steps), at
tt and ss_cold; the datasheet draws them.

## 11. Controller flow

`make flow` runs the controller (`rtl/gl_ctrl.sv`, the file that the macro
benches synthesise) through the stock OpenROAD flow for sky130_fd_sc_hd
(`flow/flow.sh`, `flow/config.mk`) into `build/flow/`, and `flow/figures.py`
prints the routing violations and each view's worst slack; the `logic_flow`
bench runs the same flow in its own folder.  The flow repairs and times at
two Liberty views, both with a 5 % derate (`set_timing_derate -early 0.95
-late 1.05`).  The slow view is ss at -40 C and 1.28 V, the kit's only view at
or below layer 1's floor of 1.32 V (near this supply the cells are slower
cold than hot).  The fast view is ff at -40 C and 1.95 V, because layer 1
reaches 1.76 V at ff, -20 C while another layer is loaded alone and no layer
may pass 1.95 V.

The constraints in `flow/gl_ctrl.sdc` are listed in the table below.

| port | constraint |
|---|---|
| CLK | 10 ns, driven by clkbuf_4 |
| C1..C3 | arrive 1.05 to 3.6 ns after CLK rises (the comparator and down shifter at the fast and slow corners), taken at the next rising edge |
| RST_N, EN | asynchronous clears: released within 5 ns of the pin, no hold check |
| ST0..ST3 | settled within 5 ns of CLK rising, 10 fF (gl_phase gates and wire) |
| CMP1..CMP3 | 2 ns before the next CLK rise at the host, 20 fF |

The controller (`rtl/gl_ctrl.sv`) takes C1..C3 at the rising edge that ends
their cycle straight into its next-state logic, so a trip still acts at the
first rising edge after its evaluation, and registers them on that edge as
CMP1..3.  Every register's next value is worked out from registers for both
values of the trip, which only selects between them: the round robin is a
one-hot candidate that shifts up a place after each trip, with one bit for a
pointer that has wrapped to unit 0 inside the group; the group is kept as
its free units; every flip-flop is a reset flip-flop (21 dfrtp_1).  The cell
families of `synth/stacked_cells.txt` (three or more devices in series,
muxes, adders, or2 and and2, each 2 to 5 ns at the slow view) are kept out
of the flow and of the macro's own synthesis, and only the input ports are
buffered.

In `.ci/run` on a clean clone of commit 81faa60 the `logic_flow` bench gave
no routing violation, setup slack +0.78 ns at the slow view and +4.50 ns at
the fast one, and hold slack +0.26 ns at both: the four locked slack rows
are met.  At the slow view the worst setup paths are ST0..3 against half a
cycle (+0.78 ns), register to register +1.09 ns and from C1..C3 +1.05 ns.
On commit 6307b4d setup missed by 6.96 ns at the slow view (finding R4-1,
review entry L-1); each step from there is in
`doc/failures/ctrl-timing-slow.md`.  The flow takes about 2.5 min on two
threads.

## 12. Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a
copy of the project, rebuilds and runs against the item named below; each
patch's first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| ls_bias_gate_via_missing (`signoff/gl_ls.toml`) | the via that brings VLO to the gate of gl_ls's bias device left out of the layout | LVS of gl_ls (a floating gate) |
| phase_delay_bypassed | gl_phase's P gate wired to the Q gate's own output, not the end of Q's delay line | row `unit_overlap`: both switches of a half-bridge conduct for 0.80 ns at ff_hot (1.12 ns at ss_cold); unit_chain's dead time falls to 0.07 to 0.17 ns at ss, -20 C with low passives |
| flycap_multiplier_dropped | gl_flycap's MIM capacitor with its multiplier at 1, not 11 | row `model_floor`: the model, characterised on the faulty netlist, falls to 0.87 V at ss_hot |
| ctrl_pointer_from_old | gl_ctrl's round-robin pointer stepped from its old place, not from the pick: a pointer at unit 0 inside the group stays there after a trip | `make logic-test` (FAIL round robin) |

In `.ci/run` on a clean clone of commit 81faa60 signoff's faults check caught
every one: 3 of 3 in the macro's configuration (106 s) and 1 of 1 in gl_ls's.
The controller's fault was written again for the new RTL as the same slip.

## 13. Datasheet

`make datasheet COMMIT=HASH` writes `doc/datasheet.md` and its plots
(`doc/datasheet/`) with `tools/datasheet.py` from the last sign-off run in
`build/signoff/` (whose inputs must equal their files at HASH), the drawn
cells' runs, the rows and the model's records.  Every figure is tagged
model, schematic or extracted with its corner and run.

## 14. Known limits of this cut

- The p-well to deep n-well junction of every schematic leaf cell is a plain
  capacitor of the kit's junction value: the kit's `diode_pw2dn` card makes
  tens of µA out of round-off (`doc/failures/kit-pwell-diode.md`).
- The kit's hd cell netlists carry no junction areas, so the controller's
  switching power, and with it ctrl_power, reads low, by more than the margin
  to 300 µW would suggest.
- Only the core is drawn (gl_cmp, gl_trim, gl_ls); the power stage, phase
  generators and controller are simulated from their schematics and
  synthesised netlist.
- While the input still ramps up at slow, cold transistors, the shifters of
  the upper layers lose edges (13 in the unit_powerup bench at ss_cold,
  none from 0.9 µs, 0.15 µs after the unit starts toggling): the ramp pulls their
  bias node down through the coupling capacitors, and the bias lifts it
  back.  Start-up settles at once all the same (section 1).
- At tt the loop has more than one limit cycle, and a change of the
  simulator's time steps can move the run from one to another (layer 1's
  ripple 9 or 21 mV, `doc/failures/macro-runtime.md`); the controller of
  commit 81faa60 moved load1 at tt from the first to the second.
- The controller's constraints bound the comparator levels at 3.6 ns after
  CLK rises, the slowest decision at 10 mV with its shifters.  An evaluation
  a few mV from the threshold takes longer: in dr3_shift at ss_cold the 2 mV
  step resolved 5.6 ns after the edge.  The level is still taken at the next
  rising edge, 10 ns after its evaluation began, but static timing covers
  the 3.6 ns case only; the whole-macro benches run the controller's netlist
  with such decisions in the loop.
