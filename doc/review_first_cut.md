# glass-ladder design review

## 1. Findings and their runs

The plan of the macro was reviewed before any circuit existed, and a second
review of the plan and the specification followed (section 2).  Every finding below names
its severity, the fix, and the run or test that covers it with what that run
showed.  The transistor figures come from `signoff run
signoff/glass_ladder.toml`, run by `.ci/run` on a clean clone of commit
a136c63, at the five corners of the locked configuration; the logic figures
come from `make logic-test` on the same commit.

The first review's findings are listed below.

| finding | severity | failing case | fix | run or test | result |
|---|---|---|---|---|---|
| DR1 | high | Round robin alone gives a quarter of the ladder's conductance: layer 1 reaches about 1.30 V at tt and 1.12 V at ss, 4.3 V. | Proactive group in the first circuit, K_up = 4, K_down = 8, round robin skips the group. K_up was 2 at first; the group then overshot into a slow limit cycle at the fast corners (`docs/failures/ripple-limit-cycle.md`). | `make logic-test`; load1 at every corner, whose post script logs toggles a cycle and group size. | The group fills from 0 to 4 units 16 cycles (156.4 ns) after the first trip, limit 4 K_up = 16 cycles. load1 at tt: 2.51 toggles a cycle, mean group 2.2 units, layer 1 at least 1.391 V. At ss_cold and ss_hot the group stays full (4 toggles a cycle) and layer 1 stays above 1.353 V. |
| DR2 | high | Efficiency at 4.3 V is set by the saturated switching rate; 4 pJ a unit toggle gives about 41 %. | All-in unit toggle energy budget of 2.6 pJ, switches sized from C. | unit_energy at tt, ss_cold, ss_hot and ff_hot (row `unit_toggle_energy`); load1 efficiency at every corner. | 2.87 pJ (ss_cold) to 3.50 pJ (ff_hot), over the budget and on the pending list. Efficiency still meets 45 % at every corner: 51.7 % at ss_cold and 51.5 % at ss_hot. |
| DR3 | high | Return-to-zero comparator outputs through an edge-coupled latch read inverted. | gl_ls acts on rising edges only (S sets, R resets); CMP levels are held and registered on layer 1 at CLK falling. | dr3_shift at every corner (row `held_level`). | 0 mismatches in 82 sampling instants at every corner. |
| DR4 | high | The string tap lags the layer, so the loop trips 13-40 mV below the DC threshold. | Compensated divider on the selected tap, lvt selector. | dr4_ramp at every corner (row `ramp_trip`): layers held 1.2 µs, ramped at -0.7, -0.1 and +0.7 V/µs, each trip judged against the DC threshold that a -0.03 V/µs ramp of the same circuit gives. | At most 0.16 mV beyond one sample of travel over the five corners, against 3 mV; the comparator input stays within 1.75 mV of the ideal divider. A first bench that began the ramps after 100 ns read 4.35 mV at ss_cold (`docs/failures/ramp-trip-settling.md`). |
| DR5 | high | Reset or a stopped clock opens the ladder under load. | RST_N low makes every unit toggle every cycle; only EN low opens the switches. | reset at every corner (rows `reset_peak`, `reset_recover`). | Highest layer 1.690 V (ff_hot); no layer goes below 1.32 V after release at any corner. The stopped-clock case is not simulated: clock-loss protection is later work, and CLK must run under load. |
| DR6 | medium | The trim could not reach ±15 mV. | Input pair W·L of 6 µm², identical string units, LSB 4 mV with the threshold between codes 7 and 8, a centred search. | trim at every corner with 20 mismatch samples (rows `trim_threshold`, `trim_before`). | After trim 1.3963 to 1.4034 V over the five corners and 20 samples; before trim 1.3802 to 1.4163 V. The ±4 σ range case is not run yet. |
| DR7 | medium | The simulation time was guessed ten times too low. | Measure a 200 ns run first, keep a run table. | 200 ns of the load1 stimulus at tt, timed; the README run table from the run folders of `.ci/run`. | The first 200 ns took 3.5 min on one core with the sparse solver. With KLU and reltol 2e-3, 3 µs of load1 takes 10 to 19 min on one core; startup takes 19 to 26 min, and `signoff run` 54 min on 8 cores, over the plan's 20 and 45 min (`runtime` on the pending list). |

## 2. Second review

Three further cases, R2-1 to R2-3, came from a second reading of the plan and
the specification.  They are entered, with their fixes and runs, in
`doc/design_review.rst`.
