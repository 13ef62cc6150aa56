# glass-ladder design review

## 1. Findings and their runs

The plan of the macro was reviewed before any circuit existed, and a second
review of the plan and the specification followed.  Every finding below names
the run or test that covers it and what that run showed.  Runs are made with
`signoff sim signoff/glass_ladder.toml BENCH --corner CORNER` from the project
root, unless the row says otherwise; the commit is the one that carries this
table.

The table of the first review follows (findings DR1 to DR7).

| finding | failing case | fix | run or test | result |
|---|---|---|---|---|
| DR1 | Round robin alone gives a quarter of the ladder's conductance: layer 1 reaches about 1.30 V at tt and 1.12 V at ss, 4.3 V. | Proactive group in the first circuit, K_up = 2, K_down = 8, round robin skips the group, the group fill is in the floor budget. | `make logic-test` (group fill counted from the first trip); load1 at tt, whose post script logs the toggles a cycle. | The group fills from 0 to 4 units in 8 cycles, 76.4 ns after the first trip (limit 4 K_up = 8 cycles). load1 at tt: see section 2. The ss_cold run waits for the corners work. |
| DR2 | Efficiency at 4.3 V is set by the saturated switching rate; 4 pJ a unit toggle gives about 41 %. | All-in unit toggle energy budget of 2.6 pJ, switches sized from C. | unit_energy at tt, ss_cold, ss_hot and ff_hot (row `unit_toggle_energy`). | 3.17 pJ at tt (2.39 switches and bottom plates, 0.58 phase generator, 0.20 shifters): over budget, on the pending list. |
| DR3 | Return-to-zero comparator outputs through an edge-coupled latch read inverted. | gl_ls acts on rising edges only (S sets, R resets); CMP levels are held and registered on layer 1 at CLK falling. | dr3_shift at every corner (row `held_level`). | 0 mismatches in 82 sampling instants at tt. |
| DR4 | The string tap lags the layer, so the loop trips 13-40 mV below the DC threshold. | Compensated divider on the selected tap, lvt selector, trim steps held long enough. | dr4_ramp at every corner (row `ramp_trip`). | 2.4 mV beyond one sample of travel at tt, against 3 mV. |
| DR5 | Reset or a stopped clock opens the ladder under load. | RST_N low makes every unit toggle every cycle; only EN low opens the switches. | reset at every corner (rows `reset_peak`, `reset_recover`). | See section 2. The stopped-clock case is not simulated: clock-loss protection is later work, and the datasheet condition (CLK must run under load) stands. |
| DR6 | The trim could not reach ±15 mV. | Input pair W·L of 6 µm², identical string units, LSB 4 mV with the threshold between codes 7 and 8, a centred search. | trim at every corner with 20 samples (rows `trim_threshold`, `trim_before`); `make mismatch SEEDS=20` for the residual at 27 C. | tt without mismatch: code 7 on every rail, 1.3987 V after trim. The sweep over corners and mismatch is the corners work; see `signoff/pending`. |
| DR7 | The simulation time was guessed ten times too low. | Measure a 200 ns run first, keep a run table. | 200 ns of the load1 stimulus at tt, timed; the run table of the README. | 200 ns took 3.5 min on one core with the sparse solver (about 25 s of it set-up); with KLU, 300 ns took 3.5 min. A 3 µs run takes about 30 min on one core, over the 20 min budget; see the README run table. |

## 2. Second review

Three further cases were found by reading the plan and the specification.

| case | failing case | fix | run or test | result |
|---|---|---|---|---|
| R2-1 | Layers 2 and 3 are never loaded alone before release, so an upset in the layer-3 down shifter could leave layer 3 falling with every row passing. | Bench `alone`: 1 mA on layer 2 alone for 0.8 µs, then on layer 3 alone for 0.8 µs, on transistors at every corner; rows `l2_alone_min` and `l3_alone_min` fail below 1.32 V. | alone at every corner. | See section 3. |
| R2-2 | Releasing RST_N under load from an empty proactive group drops layer 1 to about 1.31 V at 4.3 V. | RST_N sets the group to all four units; quiet runs shrink it. Bench `reset` releases RST_N with 1 mA already on layer 1; row `reset_release_min`. | `make logic-test` (reset value of the group); reset at every corner, the 4.3 V corners among them. | The logic bench shows the full group after reset. Transistor figures: section 3. |
| R2-3 | The comparator delay row can pass on the schematic while the extracted comparator is slower. | The drawn core gets a configuration of kind analog with DRC, LVS and the delay row at every corner, and cmpdelay then always simulates the extracted gl_cmp. | None yet: the core is not drawn. | Not built; on the pending list as `core_drawn`. cmpdelay reads 0.93 ns at tt on the schematic. |

## 3. Transistor figures of the review rows

The figures of the rows above at every corner are in
`build/signoff/glass_ladder/spec/values.csv` after `.ci/run`, and the unmet
ones stand on `signoff/pending` with their figures.
