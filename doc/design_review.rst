Design review: second reading of the plan
=========================================

The three cases below came from a second reading of the plan and the
specification, before anything was simulated.  Each held for the plan.  The
first review's findings, DR1 to DR7, and their runs are in
``docs/review.md``; the figures here come from the same sign-off run named
there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - case
     - severity
     - what could go wrong
     - fix, and the run that shows it
     - result
   * - R2-1
     - high
     - Only layer 1 is ever loaded before release.  An upset in the layer-3
       down shifter could hold CMP3 at 0; with 1 mA on layer 3 alone the
       layer would fall through 1.32 V in about 270 ns while every row
       still passed.
     - Bench ``alone``: 1 mA on layer 2 alone for 0.8 us, then on layer 3
       alone for 0.8 us, at every corner.  Rows ``l2_alone_min`` and
       ``l3_alone_min`` of ``signoff/glass_ladder.toml`` fail below 1.32 V.
     - Fixed.  Layer 2 stays at or above 1.383 V (tt) and layer 3 at or
       above 1.372 V (ss_hot) over the five corners.
   * - R2-2
     - high
     - The plan gave the proactive group no reset value.  Cleared by reset,
       it leaves only the round-robin unit toggling when RST_N rises under
       1 mA at 4.3 V, and layer 1 sinks to about 1.31 V over eight cycles.
     - RST_N low sets the group to all four units (``rtl/gl_ctrl.sv``);
       quiet runs shrink it.  Bench ``reset`` releases RST_N with 1 mA
       already on layer 1; row ``reset_release_min``.  The reference model
       in ``tb/gl_ctrl_tb.sv`` starts the group at four units after reset,
       and the bench compares the logic with it every cycle.
     - Fixed.  Layer 1 after release stays at or above 1.354 V (ss_cold,
       4.3 V) and 1.366 V (ss_hot, 4.3 V).
   * - R2-3
     - medium
     - The 3 ns comparator delay is bound to the extracted core, but the
       plan judges it on the schematic in the macro's configuration, and no
       configuration gates the core's DRC and LVS.
     - The drawn core gets its own configuration of kind ``analog`` with
       DRC, LVS and ``cmp_delay`` at every corner, and ``cmpdelay`` then
       simulates the extracted ``gl_cmp``.
     - Not built yet: the core is not drawn.  It stands on
       ``signoff/pending`` as ``core_drawn``.  On the schematic ``cmpdelay``
       reads 0.71 to 1.27 ns.
