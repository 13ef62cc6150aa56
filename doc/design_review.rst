Design review
=============

The macro's plan was reviewed before any circuit existed (DR1 to DR7), read
again against the specification before the first simulation (R2-1 to
R2-3), and the first landed circuit was reviewed by running it outside the
locked corners (R3-1).  The crossing sweep that R3-1 asked for is entry X-1.
The sign-off of the drawn core on commit 9d5e400 found two more (C-1 and
C-2), both fixed since, and the controller's first flow run one more (L-1).
The review of the drawn core, model and flow on commit 371480d found three
(R4-1 to R4-3): R4-1 is the controller's timing of entry L-1, and R4-2 and
R4-3 have entries of their own.
Each entry gives the failing case, its severity, the fix or the reason for
none, and the run or test that covers it with what that run showed.

Unless an entry says otherwise, transistor figures come from ``signoff run
signoff/glass_ladder.toml`` as ``.ci/run`` ran it on a clean clone of commit
9d5e400 (entries that give later figures name commit 6f23eb7, where C-1 and
C-2 were fixed), at the five locked corners, with the drawn core (``gl_cmp``,
``gl_trim``, ``gl_ls``) simulated from its C-only extraction and every other
block from its schematic; logic figures come from ``make logic-test`` on the
same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 30 30

   * - case
     - severity
     - failing case
     - fix, and the run or test that covers it
     - result
   * - DR1
     - high
     - Round robin alone gives a quarter of the ladder's conductance: layer
       1 reaches about 1.30 V at tt and 1.12 V at ss, 4.3 V.
     - Proactive group from the first circuit, K_up = 4, K_down = 8, round
       robin skips the group (K_up was 2 at first, see
       ``doc/failures/ripple-limit-cycle.md``).  ``make logic-test``; load1 at
       every corner, whose post script logs toggles a cycle and group size.
     - The group fills from 0 to 4 units in 16 cycles (156.4 ns) after
       the first trip, limit 4 K_up = 16 cycles.  load1 at tt: 2.31 toggles
       a cycle with a group of 2 units, layer 1 at least 1.396 V.  At ss_cold
       and ss_hot the group stays full (4 toggles a cycle), and layer 1 stays
       above 1.367 V at every corner.
   * - DR2
     - high
     - Efficiency at 4.3 V is set by the saturated switching rate; 4 pJ a
       unit toggle gives about 41 %.
     - An all-in unit toggle budget of 2.6 pJ, switches sized from C.
       unit_energy at tt, ss_cold, ss_hot and ff_hot (row
       ``unit_toggle_energy``), the unit driven from a kit flip-flop as in
       the controller; load1 efficiency at every corner.
     - Missed (``.ci/run`` on commit 6f23eb7): 3.15 pJ at tt, 2.84 pJ
       (ss_cold), 2.91 pJ (ss_hot) and 3.49 pJ (ff_hot) against 2.6 pJ,
       after three recorded attempts (``doc/failures/unit-energy.md``; on
       ``signoff/pending``).  The efficiency that the budget serves is met:
       49.3 % at worst (ss_hot) against 45 %.
   * - DR3
     - high
     - Return-to-zero comparator outputs through an edge-coupled latch read
       inverted.
     - gl_ls acts on rising edges only (S sets, R resets); CMP levels are
       held on layer 1 and, since commit 81faa60, taken by the controller
       at the next CLK rising edge (at CLK falling before).  dr3_shift at
       every corner (row ``held_level``), read 2 ns before each rising
       edge since 81faa60 (at each falling edge before).
     - ``.ci/run`` on a clean clone of commit 81faa60: 0 mismatches in 82
       sampling instants at every corner (41 to 57 trips).  On 6f23eb7, 0
       at the falling edges.  On 9d5e400, 1 at ss_cold (59 trips), where
       an undecided evaluation reset the down shifter a cycle before the
       comparator's own latch followed (entry C-2).
   * - DR4
     - high
     - The string tap lags the layer, so the loop trips 13-40 mV below the
       DC threshold.
     - Compensated divider on the selected tap, lvt selector.  dr4_ramp at
       every corner (row ``ramp_trip``): layers held 1.2 us, ramped at -0.7,
       -0.1 and +0.7 V/us, each trip judged against the DC threshold that a
       -0.03 V/us ramp of the same circuit gives
       (``doc/failures/ramp-trip-settling.md``).
     - At most 0.40 mV beyond one sample of travel over the five corners
       (ff_hot), against 3 mV; the comparator's offset in the bench 0.13
       to 0.74 mV.
   * - DR5
     - high
     - Reset or a stopped clock opens the ladder under load.
     - RST_N low makes every unit toggle every cycle; only EN low opens the
       switches.  reset at every corner (rows ``reset_peak``,
       ``reset_recover``, ``reset_release_min``).
     - Highest layer 1.692 V (ff_hot) against 1.95 V; every layer is back
       above 1.32 V at release (``rst_settle_us`` 0) at every corner.  The stopped-clock case is not simulated: clock-loss
       protection is later work, and CLK must run under load.
   * - DR6
     - medium
     - The trim could not reach +/-15 mV.
     - Input pair W.L of 6 um2 in common centroid, identical string units in
       one row with end dummies, LSB 4 mV with the threshold between codes 7
       and 8, a centred search.  trim at every corner with 20 mismatch
       samples (rows ``trim_threshold``, ``trim_before``); the range case with
       every input pair 4 sigma off either way at tt, ss_cold and ff_hot
       (rows ``trim_range_up``, ``trim_range_down``); the string's LSB on the
       drawn cell (``signoff/gl_trim.toml``).
     - After trim 1.3973 to 1.4032 V over the 100 samples (ff_hot at both
       ends), against 1.385 to 1.415 V; before trim 1.3779 to 1.4226 V.
       With every input pair 4 sigma off, the search takes codes 13 and 2
       and lands within 0.06 LSB at tt, ss_cold and ff_hot.  The drawn
       string's steps are 3.915 to 4.248 mV at the layer.
   * - DR7
     - medium
     - The simulation time was guessed ten times too low.
     - Measure a short run first, keep a run table (README), find the time
       in the decks (``doc/failures/macro-runtime.md``,
       ``doc/failures/block-runtime.md``); ``.ci/run`` prints each
       configuration's wall time and run table.  The model's transistor
       comparison is 0.6 us, not 1.2 us: at the 24 crossings of the sweep
       on commit 6f23eb7 the minimum of the first 0.6 us lay within 1.5 mV
       of the 1.2 us minimum (``doc/model.md``).
     - Open.  ``.ci/run`` on commit 6307b4d took 104 min, ``signoff run``
       of the macro 104 min on 8 cores and 791 one-core minutes, against 40
       min and 280; the model bench 9.6 to 13.2 min a corner; three
       attempts are recorded, and the item is on ``signoff/pending`` as
       ``runtime``.
   * - R2-1
     - high
     - Only layer 1 is ever loaded before release.  An upset in the layer-3
       down shifter could hold CMP3 at 0; with 1 mA on layer 3 alone the
       layer would fall through 1.32 V in about 270 ns while every row still
       passed.
     - Bench ``alone``: 1 mA on layer 2 alone for 0.8 us, then on layer 3
       alone for 0.8 us, at every corner (rows ``l2_alone_min``,
       ``l3_alone_min``).
     - Layer 2 alone at least 1.390 V (ff_cold), layer 3 alone at least
       1.371 V (ss_hot).
   * - R2-2
     - high
     - The plan gave the proactive group no reset value.  Cleared by reset,
       it leaves only the round-robin unit toggling when RST_N rises under 1
       mA at 4.3 V, and layer 1 sinks to about 1.31 V over eight cycles.
     - RST_N low sets the group to all four units (``rtl/gl_ctrl.sv``);
       quiet runs shrink it.  Bench ``reset`` releases RST_N with 1 mA
       already on layer 1 (row ``reset_release_min``); the reference model in
       ``tb/gl_ctrl_tb.sv`` starts the group at four units after reset, and
       the logic bench compares the logic with it every cycle.
     - Layer 1 at least 1.367 V after release (ss_hot), 1.394 V at tt.
   * - R2-3
     - medium
     - The 3 ns comparator delay is bound to the extracted core, but the
       plan judged it on the schematic, and no configuration gated the
       core's DRC and LVS.
     - The core is drawn in Magic Tcl (``layout/``); ``signoff/gl_cmp.toml``,
       ``gl_trim.toml`` and ``gl_ls.toml`` hold DRC in both decks, LVS,
       C-only extraction and a row on each block alone at the five corners
       and the crossings of R3-1; the macro's configuration simulates the
       extracted cells in every bench, and ``cmpdelay`` runs the extracted
       string selecting its tap into the extracted comparator, with the
       extracted shifter as its load.
     - The three cells pass DRC in both decks and LVS, at 2166, 5977 and
       677 um2.  cmp_delay on the extracted core 1.04 ns (ff_hot) to
       2.03 ns (ss_cold) against 3 ns; the comparator alone 1.16 to 2.32 ns,
       the shifter from kit inverters 0.22 to 0.45 ns.
   * - R3-1
     - fatal
     - Outside the locked corners the ladder failed at slow transistors:
       load1 at ss with res and cap low, 4.5 V, 27 C regulated until the
       first trip, then layer 1 fell below 0 V while layers 2 and 3 rose
       past 2.3 V; at ss_cold with a 4.7 V input layer 1 reached 1.316 V
       with 146 mV of ripple.  The shifters lost their edges: their set
       devices rested at VLO, and at ss and -20 C the lvt device needs
       nearly all of the 0.7 V pulse.  The old shifter bench drove ideal
       edges at equal layers and passed.
     - The shifter's coupled nodes rest one lvt threshold above VLO, at a
       bias from a diode-connected copy of the set device
       (``doc/failures/shifter-missed-edges.md``).  Block bench
       ``unit_chain``: the real drive chain (kit flip-flop, gl_phase, three
       shifters a line, one ladder unit), 20 mismatch samples at ss_cold,
       ff_hot and ss with low passives at -20 C, at equal layers with a
       5 V/us common-mode slew and with layer 1 at 1.2 V under high layers 2
       and 3 (rows ``chain_*``).  1.2 us of the load1 stimulus at ss with low
       passives at 27 and -20 C and 4.5 V, and at ss_cold with 4.5 and 4.7 V
       (rows ``l1_min_slow_low_rc``,
       ``l1_ripple_slow_low_rc``, ``l1_min_slow_cold_high_vin``,
       ``l1_ripple_slow_cold_high_vin``).
     - No edge lost or added in any of the 60 samples (ss_cold, ff_hot,
       and ss with low passives at -20 C); shifter delay at most 0.41 ns
       against 0.6 ns; dead time at least 6.3 times the worst skew against
       3; no switch overlap.  load1 at the crossings: layer 1 at least
       1.387 V and ripple at most 21.6 mV (ss_cold at 4.5 V), against 1.32 V
       and 60 mV.  At 4.5 V, 27 C, ss and low passives the old shifter let
       layer 1 through 1.32 V at 0.45 us; over the same 1.2 us the new one
       holds it above 1.391 V at 27 and -20 C.
   * - X-1
     - high
     - The locked corners do not reach every crossing of process, passives,
       supply and temperature that the specification's ranges allow.
     - ``make crossings`` (``sweep/crossings.toml``, outside CI): each block's
       shortest bench and 1.2 us of the load1 stimulus at ss and ff, 4.3
       and 4.7 V, -20, 27 and 100 C, passives low and high, and sf and fs at
       both temperatures for the comparator, shifter and phase generator;
       the table is ``doc/crossings.md``.
     - Every row holds at every crossing that it names (``make crossings``
       on commit 6f23eb7, after the fixes of C-1 and C-2, figures from the
       schematics with the core extracted): layer 1 at least 1.367 V (ss,
       4.3 V, 100 C, low passives) and its ripple at most 42.9 mV (ff,
       4.7 V, 100 C, high passives) over the 24 crossings of ss and ff; no
       shifter edge lost or added, shifter delay at most 0.32 ns, dead time
       at least 13.0 times the worst skew and no switch overlap at all 28;
       the comparator's delay 1.16 to 2.33 ns.  The power-up row that came
       with C-1 names 27 crossings (``signoff sim sweep/crossings.toml
       unit_powerup`` on commit 9cbb5d6): no edge lost after the ramp, at
       most 13 during it (ss, 4.3 V, -20 C).  It leaves out sf at -20 C,
       where the unit stage's kit flip-flop stops toggling with its layer at
       1.1 V, so no phase edge reaches the shifters (the first sweep on
       6f23eb7 gave no value there).  The sweep on commit 8a00079, before
       C-1 and C-2, had held every row as well (layer 1 at least 1.367 V,
       ripple at most 43.4 mV, shifter delay at most 0.34 ns).  Nothing
       failed outside the locked corners but R3-1, whose cases stand as
       rows.
   * - C-1
     - fatal
     - The macro does not start at ss_cold (4.3 V, -20 C, res and cap
       high): with layer 1 near 1.1 V during the ramp the drawn shifters of
       the upper layers miss the phase-line pulses, the layers do not even
       out, the layer-1 logic stops below about 1.09 V, and layer 1 sinks
       to 0.93 V.  The shifter's schematic, and the shifter of commit
       a136c63, start there.
     - Cause: the shifter's bias pfet (standard threshold, W 0.42 L 20)
       gave 0.023 uA at ss, -20 C and 1.1 V; the input ramp pulls the bias
       node VB of the upper shifters down through their coupling
       capacitors (layer 3's 0.225 V below its VLO at 0.835 us), and the
       bias could not lift it back, so the pulses no longer flipped the
       latch (``doc/failures/startup-ss-cold.md``).  Fix: an lvt pfet of
       W 0.84 L 20, 0.25 uA there.  Bench ``unit_powerup`` (row
       ``chain_errors_power_up``, ss_cold): every node from 0, the input
       ramped in 1 us, layer 1 held at 1.1 V; startup at every corner.
     - ``signoff sim signoff/glass_ladder.toml unit_powerup --corner
       ss_cold`` on the files of commit 6f23eb7: no edge lost after the
       ramp, 13 lost during it (a scratch copy with the old bias: 13
       after, 50 during).  ``signoff sim sweep/crossings.toml
       unit_powerup`` on the same files: none lost after the ramp at 27 of
       28 crossings, and at most 13 during it (ss, 4.3 V, -20 C); at sf,
       -20 C the bench's kit flip-flop stops toggling with its layer at
       1.1 V, so that crossing gives no value (the shifters are not
       reached).
       ``.ci/run`` on commit 6f23eb7: startup settles at once (0 us) at
       every corner, peak 1.457 V (ss_hot) to 1.635 V (ff_hot), 1.459 V
       at ss_cold; ``chain_errors_power_up`` 0 at ss_cold.  The shifters'
       bias raised the controller power at tt from 178 to 244 uW and the
       shifter's edge energy to 83-124 fJ (``ls_energy``, on
       ``signoff/pending``).
   * - C-2
     - low
     - With 2 mV of overdrive at ss_cold, the comparator's own output
       latch flips one cycle after the down shifter that the controller
       reads.
     - Cause: an evaluation still undecided when the clock falls leaves a
       0.9 V, 0.75 ns pulse on DN that resets the down shifter but not the
       NOR latch, whose input devices were at the minimum width
       (``doc/failures/held-level-ss-cold.md``).  Fix: the latch's input
       devices M17 and M21 at W 1 um.  dr3_shift at every corner (row
       ``held_level``).
     - ``signoff sim signoff/glass_ladder.toml dr3_shift --corner
       ss_cold`` on the files of commit 6f23eb7: no mismatch in 82
       instants (58 trips).  ``.ci/run`` on
       commit 6f23eb7: none at any corner; cmp_delay 1.05 to 2.03 ns.
   * - L-1 (R4-1)
     - serious
     - The controller's first pass through the stock OpenROAD flow: at the
       slow Liberty view (ss, -40 C, 1.28 V, the only one at or below
       layer 1's 1.32 V floor) with a 5 % derate, setup failed by 6.96 ns
       (finding R4-1 of the review on commit 371480d): a comparator level
       registered on CLK falling passed an or3_1 (3.93 ns), an and3_4 and
       an a221o_1 into a set flip-flop in half a cycle, and the round-robin
       pick needed 13.9 ns of a 10 ns cycle.  A pipeline stage in the trip
       path is no fix: a trip a cycle later gives 76.6 mV of ripple at
       ff_hot in the model (row: 60 mV).
     - Fixed on commit 81faa60 (``doc/failures/ctrl-timing-slow.md``):
       C1..C3 taken at the next rising edge straight into the next-state
       logic (the same latency) and CMP1..3 registered there; the round
       robin as a one-hot candidate that shifts and one bit for a pointer
       wrapped to unit 0 inside the group; the group as its free units;
       reset flip-flops only; every next state worked out for both trips,
       which only selects; the stacked cell families, muxes, or2 and and2
       kept out of synthesis (``synth/stacked_cells.txt``); input ports
       alone buffered.  Rows ``flow_setup_slack_slow`` and the three other
       flow rows, locked since (R4-3), and every whole-macro row.
     - Met.  ``.ci/run`` on a clean clone of commit 81faa60: no routing
       violation, setup +0.78 ns (slow) and +4.50 ns (fast), hold +0.26 ns
       at both; every locked row of the macro met at every corner.  Layer
       1 on load1, before (commit 6307b4d and 371480d) and after: tt
       1.3964 and 1.3943 V, ripple 8.1 and 21.3 mV (another limit cycle of
       the loop at tt); ss_hot 1.3661 and 1.3665 V, ripple 5.6
       and 4.9 mV; ff_hot 1.3835 and 1.3828 V, ripple 40.0 and
       41.6 mV.  The RTL, gate-level and model benches: 0 failures.  The
       planted fault ``ctrl_pointer_from_old``, written again as the same
       slip in the new RTL, is caught (FAIL round robin).
   * - R4-2
     - serious
     - ``make trim SEED=7`` stopped with ``SIGNOFF ERROR``: signoff draws
       no single mismatch sample (``--samples 1`` is refused).
     - The target runs the pair that ``--seed 7`` draws (``--samples 2``),
       at 27 C at every corner, and ``tools/trim_table.py`` prints the
       first sample alone: corner, rail, code, threshold before and after
       trim; the second is simulated and not printed (README, section 2).
       ``make mismatch SEEDS=20`` prints the same table's spread.  Tests:
       ``tests/test_trim_table.py`` on cases of its own.
     - Fixed.  ``make trim SEED=7`` on a clean clone of commit 81faa60
       printed its table at all five corners in 3.9 min (README, section
       2: codes 8, 8 and 6, every rail within 2.3 mV of 1.40 V after trim);
       ``make mismatch SEEDS=20`` on the working tree of the same change
       printed the spread of 100 runs in 37.8 min at JOBS=2.
   * - R4-3
     - medium
     - The lock missed the logic's three bench rows and the flow's five
       rows: they stood only in the project's configuration, where they
       could be edited.
     - The owner locked them, with a typical-only row of the main function
       (``l1_min_typical``); ``signoff/glass_ladder.limits.toml`` is again
       an equal copy of the lock, and the project's configuration drops
       its eight copies.  Run: ``signoff lock`` and ``signoff run``.
     - Fixed.  ``signoff lock`` on commit 7bda103: LOCK PASS; in
       ``.ci/run`` on a clean clone of 81faa60 the eight rows and
       ``l1_min_typical`` (1.3943 V at tt) are judged from the limits
       file and met.
   * - D-1
     - low
     - The documents overstated two margins: ctrl_power's kit cells lack
       junctions and wiring; cmp_delay named no comparator or clock edge.
     - Datasheet sections 4 and 7, README sections 1 and 14 say so.
     - Words only; both rows met.
