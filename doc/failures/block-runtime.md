# Block benches over their share of the CI time

Seen: `signoff run` must finish within 40 minutes on 8 cores and 280
one-core minutes in all, and the block benches alone took more than that.
The trim bench runs 100 times (20 samples at 5 corners) at 2.3 min a sample,
dr4_ramp took 16 to 17 min a corner, unit_chain runs 60 times at 0.5 min,
and unit_energy took 4 min a corner.

Every time below is the one-core CPU time (user and system) of one
`signoff sim -j 1` run, set-up and post script included.  The counts are
ngspice's own (`rusage all` in scratch copies of the decks).  The machine was
shared with other runs (load 8 to 10 on 8 cores), so a time is good to about
15 %, and settings were compared in pairs that ran side by side.

## 1. Cause

The print step of `.tran` caps every time step (transient-step.md), and the
block benches print finely.  At 50 ps over 2.02 us, dr4_ramp takes at least
40,400 points, and at 10 ps over two 210 ns runs, unit_energy took 42,500
points with no rejected step, so both runs followed the print step and not
the circuit.  dr4_ramp has 2,904 equations (four extracted strings and
comparators with their shifters).  Its 153,000 Newton iterations take 6.8 ms
each, about two thirds of it in device evaluation and a fifth in the sparse
solver's factorisation.

A trim sample is one ngspice session of 36 steps.  Each step computes an
operating point (about 40 iterations, 0.36 s), then 9 ns of transient (200
points, 180 of them set by the 50 ps print step, 650 iterations, 3.7 s).  The
operating point is a tenth of the time.

## 2. Settings kept

The table below gives each changed bench with its minutes before and after.
The runs were `signoff sim -j 1 signoff/glass_ladder.toml BENCH --corner C
--out build/runtime_blocks/...` on commit 8a00079 with the gl_cmp then in the
working tree.  dr4_ramp ran on commit 39c5d9d, its sparse run from a scratch
copy of the deck.  Each pair ran on the same cells (equal `cells.spice`).

| bench | change | tt, min | ss_cold, min | figures, before and after |
|---|---|---|---|---|
| dr4_ramp | `klu` | 17.2 to 12.0 | 16.5 to 11.8 | dr4_err_mv 0.15743 both (tt), 0.15729 to 0.15727 (ss_cold); offset 0.147 to 0.128 mV (ss_cold) |
| dr3_shift | `klu`, largest step 1 ns | 1.1 to 0.64 | 1.3 to 0.63 | 82 samples, 60 trips, 0 mismatches at both, unchanged |
| unit_energy | `klu bypass=1`, print step 10 to 20 ps | 4.0 to 1.2 | 3.7 to 1.1 | e_unit_pj 3.1788 to 3.1789 (tt), 2.8663 to 2.8658 (ss_cold) |
| cmpdelay | `klu`, print step 5 to 10 ps | 0.64 to 0.34 | 0.56 to 0.44 | delay_ns 1.41337 to 1.41269 (tt), 2.00259 to 2.00189 (ss_cold) |

On commit 8a00079, dr4_ramp with `klu` at ss_cold (from a scratch copy of
that commit's cells) gave every figure of the sparse run unchanged, in 12.4
against 16.6 min.

unit_chain keeps its settings and was measured in the same way: 0.47 min a
run at ss_cold (four runs, `--samples 2 --seed 3`, since `signoff sim`
refuses `--samples 1`).

## 3. Settings tried and not kept

Each setting was first run at tt on scratch copies of the decks and of the
netlists from before the shifter was drawn (cmpdelay on commit 8a00079), with
the figure moves below.  KLU alone moved no figure of a deck bench, but a
larger step or `bypass` moved a decision or a delay where the bench resolves
it finely.

| bench | setting | min | figure move | kept |
|---|---|---|---|---|
| dr4_ramp | sparse, 50 ps print step | 17.4 | | before |
| dr4_ramp | `klu` | 13.5 | none | yes |
| dr4_ramp | `klu`, print step 200 ps | 9.0 | none at tt, not run at ss_cold | no |
| dr4_ramp | `klu`, largest step 0.5 ns | 8.2 | none at tt, dr4_err_mv 0 to 0.10 mV at ss_cold | no |
| dr4_ramp | `klu`, largest step 1 ns | 7.7 | none at tt, dr4_err_mv 0 to 0.10 mV at ss_cold | no |
| dr3_shift | sparse, 50 ps print step | 1.25 | | before |
| dr3_shift | `klu`; print step 200 ps; both | 0.96; 0.91; 0.81 | none | no |
| dr3_shift | `klu`, largest step 1 ns | 0.67 | none | yes |
| dr3_shift | `bypass=1`; `reltol=1e-3` | 1.32; 1.04 | none | no |
| unit_energy | sparse, 10 ps print step | 3.7 | | before |
| unit_energy | `klu`; `bypass=1` | 3.1; 2.6 | none; e_unit_pj -0.0004 pJ | no |
| unit_energy | print step 50 ps; 100 ps | 0.93; 0.77 | -0.023; -0.031 pJ | no |
| unit_energy | `klu`, 10 ps print, largest step 0.2 ns; 1 ns | 0.52; 0.43 | -0.027; -0.028 pJ | no |
| unit_energy | `klu`, print step 50 ps, with `reltol=1e-4`; with `trtol=1` | 1.2; 1.15 | -0.012; -0.013 pJ | no |
| unit_energy | `klu`, print step 20 ps | 1.5 | +0.0008 pJ | no |
| unit_energy | `klu bypass=1`, print step 20 ps | 0.95 | -0.0018 pJ (tt), -0.0017 pJ (ss_cold) | yes |
| unit_chain | sparse, 0.1 ns print step | 0.75 for two samples | | before |
| unit_chain | `klu` | 1.0 for two samples | none | no, slower (2,100 iterations in the operating point of the low pass) |
| unit_chain | print step 0.2 ns; 0.5 ns | 0.75; 0.72 | ls_delay_ns -10.8 ps; -8.6 ps | no |
| unit_chain | `bypass=1` | 0.70 | ls_skew_ns -7.4 ps | no |
| cmpdelay | sparse, 5 ps print step | 0.73 | | before |
| cmpdelay | `klu`, print step 20 ps | 0.23 | delay_ns -3.1 ps | no |
| cmpdelay | `klu`, print step 10 ps | 0.27 | delay_ns -0.65 ps | yes |
| cmpdelay | `klu`, largest step 0.5 ns | 0.14 | delay_ns -26 ps | no |

At ss_cold dr4_ramp moved where tt did not.  With KLU and a largest step of
0.5 or 1 ns on commit 8a00079, the slow -0.03 V/us ramp tripped one sample
(0.3 mV) later, so the DC threshold moved from 1.4013 to 1.4016 V and
dr4_err_mv from 0 to 0.10 mV (ramp b, 1.10 mV past the threshold against its
1.00 mV of travel a sample).

## 4. Trim: the decision depends on the operating point

Every speed setting tried on the trim bench, except `pivrel`, moved a
threshold by at least one step of its bisection (0.16 mV), as the table below
gives.

| setting (two samples, seed 3, tt) | s a sample | moves |
|---|---|---|
| sparse, 50 ps print step | 132 to 167 | |
| `klu` | 87 to 98 | rail 3 after trim +1.9 and +2.5 mV, rail 2 before +0.8 mV |
| largest step 1 ns | 70 to 79 | nine of twelve thresholds by 0.16 mV |
| print step 100 ps | 79 to 91 | two thresholds by 0.16 mV |
| `bypass=1` (four samples, seed 5) | 13 % less | one threshold by 0.16 mV |
| `pivrel=1e-2` (four samples, seed 5) | no gain | none |
| `reltol=1e-4`, sparse against KLU | 205; 152 | still up to 2.5 mV apart |

The operating point of each step leaves the output latch of every gl_cmp
(Q and QB) in whichever state the solver reaches, because the deck sets only
the shifter latches with `.ic`.  Sparse and KLU land on different states
(cmp1 at 1.41 V against 0 in the same step), and a decision near the
threshold follows that state.  With the three comparator latches set by
`.ic` in a scratch copy (`v(cmp1)=0 v(xc1.qb)=1.4 v(q2)=1.5 v(xc2.qb)=2.9
v(q3)=3.0 v(xc3.qb)=4.4`), sparse and KLU gave the same codes and thresholds
in all six samples tried (seeds 3 and 5), and KLU took 90 to 98 s a sample
against 128 to 166 s.  The latch state also moves the result: with the
latches set, rail 1's code changed by one in both samples of seed 3, and the
other thresholds moved by 0.16 to 0.5 mV.  With the latches set, KLU and a
largest step of 1 ns took 55 s a sample but still moved five thresholds by
0.16 mV.

Commit 4695781 sets these latches in the trim deck, takes KLU and searches
the three rails' codes together (28 steps a sample in place of 36).  Before
it, trim took 2.3 min a sample at tt and trim_range_up 1.7 min (commit
8a00079).  After it, trim took 1.3 min a sample at tt and at ss_cold, and
trim_range_up 0.95 min at tt (commit 8f3b66e, trim with `--samples 2
--seed 3`).

## 5. Totals

Over their corners (4 for unit_energy, 5 for the others), the four changed
benches go from about 108 to about 70 one-core minutes, and trim with
trim_range_up and trim_range_down from about 240 to about 138 (100 samples at
1.3 min and 6 runs at 0.95 min).  With unit_chain (28) unchanged, the block
benches take about 236 of the 280 one-core minutes for the whole run, which
leaves about 44 for the whole-macro benches.  This is open.
