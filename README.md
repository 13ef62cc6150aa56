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
corner (tt: 4.5 V, 27 C) and the worst of the five corners, all from
transistor-level simulation of the schematics.  They were printed by `.ci/run`
(`signoff run signoff/glass_ladder.toml`) on a clean clone of commit a136c63;
every run writes its figures to `build/signoff/glass_ladder/spec/values.csv`.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| l1_min: layer 1 minimum, 1 mA on layer 1 (load1) | ≥ 1.32 V | 1.391 V | 1.353 V (ss_cold) | met |
| l1_ripple: layer 1 ripple (load1) | ≤ 60 mV | 27.3 mV | 34.1 mV (ff_cold) | met |
| efficiency, 1 mA on layer 1 (load1) | ≥ 45 % | 58.2 % | 51.5 % (ss_hot) | met |
| trim_threshold after trim, 20 samples (trim) | 1.385 to 1.415 V | 1.3979 to 1.4020 V | 1.3963 V (ff_hot) | met |
| trim_before, reported (trim) | none | 1.3835 to 1.4154 V | 1.3802 to 1.4163 V (ff_hot) | reported |
| cmp_delay at 10 mV, layer at 1.32 V (cmpdelay) | ≤ 3 ns | 0.93 ns | 1.27 ns (ss_cold) | met on the schematic |
| startup_settle after a 1 µs ramp (startup) | ≤ 1.5 µs | 0 µs | 0 µs at every corner | met |
| startup_peak (startup) | ≤ 1.95 V | 1.562 V | 1.640 V (ff_hot) | met |
| ctrl_power, balanced 1 mA loads (balanced) | ≤ 300 µW | 139 µW | tt only | met |
| model_agreement (model) | ≤ 20 mV | not built | | open |

The stretch row of 30 mV ripple is missed at ff_cold (34.1 mV) and met at the
other corners.  The controller power at balanced loads splits into 57 µW of
logic and clock buffers, 42 µW of comparators, 28 µW of strings and 11 µW of
shifters; the phase generators are idle because no unit toggles.  At tt
layer 1 sees 2.51 unit toggles a cycle with a mean proactive group of 2.2
units.  The project's own rows (each loaded layer alone, RST_N released under
load, the held comparator level, the ramp trip and the unit toggle energy)
are in `docs/review.md` and `doc/design_review.rst`.

Rows not met at some corner, and every part of the specification not built yet,
are listed with their figures in `signoff/pending`, which CI prints.

## 2. Set-up

The main job builds the leaf netlists and the controller, then signs the macro
off at every corner:

    make build && signoff run signoff/glass_ladder.toml

The tests (measurement code on known waveforms, the controller's benches in
Icarus Verilog and Verilator):

    make test

`.ci/run` installs the Python packages, runs both, and prints `signoff/pending`.

## 3. Sign-off

The project needs the `signoff` command (`signoff help`), which judges every
figure against the locked rows of `signoff/glass_ladder.limits.toml`.  Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands on `signoff/pending`.

Other tools: ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog,
Verilator, Python 3 with NumPy and pytest, and the sky130A kit under
`$PDK_ROOT`.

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
| CMP1, CMP2, CMP3 | layer 1 | held comparator levels, registered at CLK falling: 1 while layer k is below its threshold |

## 5. Blocks

The leaf cells are xschem schematics in `xschem/`, netlisted at build time; the
levels above them are hand-written SPICE in `spice/`; the controller is
SystemVerilog in `rtl/`, synthesised to sky130_fd_sc_hd cells by `synth/`.

| cell | function |
|---|---|
| gl_hb | half-bridge with local interlock, NMOS 24 µm and PMOS 64 µm switches |
| gl_flycap | 25.4 pF cap_mim_m3_1 flying capacitor with its bottom-plate parasitic |
| gl_ladder_unit | six gl_hb and four gl_flycap, one ladder unit |
| gl_ls | capacitor-coupled set/reset level shifter, rising edges only |
| gl_cmp | StrongARM comparator, nfet_01v8_lvt pair of 6 µm² |
| gl_trim | string of identical res_high_po units, 16 taps of 4 mV at the layer, compensated divider |
| gl_phase | non-overlapping phase generator, dead time 0.6 to 1 ns |
| gl_ctrl | comparator registers, unit states, proactive group (K_up = 4, K_down = 8), round robin; 18 flip-flops |
| glass_ladder | the macro: 4 units, 4 phase generators, 28 shifters, 3 comparators and strings, controller |

## 6. Benches

The benches are ngspice decks in `benches/`; Python post scripts read the
waveforms that a deck writes and print each figure as `name = number`.

| bench | set-up | figures |
|---|---|---|
| load1 | whole macro from layers charged to VIN/3, 1 mA on layer 1 alone, 3 µs | each layer's minimum and ripple, efficiency (1.5 to 3 µs, stored layer energy taken out) |
| startup | every node at 0, VIN ramped in 1 µs, 0.1 mA on layer 1, a host reset released 50 ns after layer 1 passes 1.2 V, 2.7 µs | settle time after the ramp, peak layer voltage |
| balanced | 1 mA on every layer, 1.2 µs | power of comparators, strings, phase generators, shifters and logic, read through their supply straps |
| alone | 1 mA on layer 2 alone for 0.8 µs, then on layer 3 alone for 0.8 µs | minimum of the loaded layer |
| reset | 1 mA on layer 1, RST_N low from 0.3 to 1.3 µs, 0.7 µs after release | peak, recovery and minimum after release |
| cmpdelay | gl_cmp with a down shifter as load, layer at 1.32 V, 10 mV overdrive | delay, worse polarity |
| trim | string, comparator and down shifter of every rail with the layers forced; binary search on the code at 27 C and 4.5 V | thresholds before and after trim |
| unit_energy | one unit with its shifters and phase generator, layers held | energy of a unit toggle, dead time, switch overlap |
| dr3_shift | rail 2's string, comparator and down shifter at the stacked rails | held level against the comparator |
| dr4_ramp | string, comparator and down shifter, the layer held 1.2 µs, then ramped through the threshold at -0.7, -0.1 and +0.7 V/µs; a fourth ramp at -0.03 V/µs gives the circuit's DC threshold | each trip against the DC threshold, beyond one sample of travel |

The bench reference is 0.75 V above each layer's lower rail, fed through
1 kΩ; the macro benches set every rail's trim code to 8 (threshold 1.402 V at
tt without mismatch).  The macro benches feed CLK through 100 Ω with 100 ps
edges and RST_N and EN through 1 kΩ, at the level of layer 1.

## 7. Run times

The table below is the run table that `.ci/run` printed on a clean clone of
commit a136c63 (`python3 tools/run_table.py build/signoff/glass_ladder`):
each run's wall time on one core, from the first and last file times of its
folder, with 8 cores shared by the runs.  `signoff run` took 54 min in all.
The trim bench runs one ngspice session a mismatch sample.

```
bench        corner   runs longest min  core min
alone        ff_cold     1        12.3      12.3
alone        ff_hot      1        11.2      11.2
alone        ss_cold     1        12.6      12.6
alone        ss_hot      1         9.0       9.0
alone        tt          1         8.5       8.5
balanced     tt          1         5.6       5.6
cmpdelay     ff_cold     1         0.1       0.1
cmpdelay     ff_hot      1         0.1       0.1
cmpdelay     ss_cold     1         0.1       0.1
cmpdelay     ss_hot      1         0.1       0.1
cmpdelay     tt          1         0.1       0.1
dr3_shift    ff_cold     1         0.5       0.5
dr3_shift    ff_hot      1         0.5       0.5
dr3_shift    ss_cold     1         0.5       0.5
dr3_shift    ss_hot      1         0.5       0.5
dr3_shift    tt          1         0.6       0.6
dr4_ramp     ff_cold     1         6.5       6.5
dr4_ramp     ff_hot      1         5.9       5.9
dr4_ramp     ss_cold     1         6.2       6.2
dr4_ramp     ss_hot      1         6.1       6.1
dr4_ramp     tt          1         6.7       6.7
load1        ff_cold     1        18.8      18.8
load1        ff_hot      1        14.7      14.7
load1        ss_cold     1        11.2      11.2
load1        ss_hot      1        10.4      10.4
load1        tt          1        13.5      13.5
reset        ff_cold     1        20.9      20.9
reset        ff_hot      1        15.9      15.9
reset        ss_cold     1        14.1      14.1
reset        ss_hot      1        12.4      12.4
reset        tt          1        15.3      15.3
startup      ff_cold     1        19.8      19.8
startup      ff_hot      1        18.8      18.8
startup      ss_cold     1        21.4      21.4
startup      ss_hot      1        26.2      26.2
startup      tt          1        20.1      20.1
trim         ff_cold    20         0.5       9.9
trim         ff_hot     20         0.5       9.4
trim         ss_cold    20         0.5      10.1
trim         ss_hot     20         0.5       9.5
trim         tt         20         0.5       9.9
unit_energy  ff_hot      1         1.4       1.4
unit_energy  ss_cold     1         1.2       1.2
unit_energy  ss_hot      1         1.5       1.5
unit_energy  tt          1         1.1       1.1
all                    140                 401.0
```

The plan's budgets are 20 min for 3 µs of the whole macro on one core and
45 min for `signoff run` on 8 cores: load1 (3 µs) takes 10 to 19 min, but
startup (2.7 µs from zero) takes 19 to 26 min and the whole run 54 min, both
over; they stand on `signoff/pending` as `runtime`.

## 8. Known limits of this cut

- The p-well to deep n-well junction of every leaf cell is a plain capacitor
  of the kit's junction value: the kit's `diode_pw2dn` card makes tens of µA
  out of round-off (`docs/failures/kit-pwell-diode.md`).
- The kit's hd cell netlists carry no junction areas, so the controller's
  switching power is somewhat low.
- Nothing is drawn yet; every figure is from the schematics.
