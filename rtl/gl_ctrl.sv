// ============================================================================
// gl_ctrl.sv          hybrid single-bound ladder controller, layer 1
// ============================================================================

// K_UP = 4: the layer answers a new group unit over several cycles, so
// trips run on after each step; with K_UP = 2 the group overshot by one or
// two units and layer 1 cycled 62-80 mV at the fast corners
// (doc/failures/ripple-limit-cycle.md).  K_DOWN = 8 > K_UP keeps hysteresis.
//
// Timing: the block must close at ss, -40 C, 1.28 V (layer 1's floor),
// where a flip-flop's clock-to-Q and setup take about 4 ns of the 10 and a
// cell with three stacked devices or a mux 2 to 5 ns
// (doc/failures/ctrl-timing-slow.md).  So every register's next value is
// worked out from registers alone for both values of the trip, and the
// trip, which arrives late from the comparators, only selects between them.
// The pick is kept as a one-hot candidate register that moves by a shift,
// the group as a thermometer of free units, and every register is a reset
// flip-flop.
module gl_ctrl #(
    parameter int K_UP   = 4,
    parameter int K_DOWN = 8
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic C1,
    input  logic C2,
    input  logic C3,
    output logic ST0,
    output logic ST1,
    output logic ST2,
    output logic ST3,
    output logic CMP1,
    output logic CMP2,
    output logic CMP3
);

    localparam int UP_WIDTH   = (K_UP   > 1) ? $clog2(K_UP)   : 1;
    localparam int DOWN_WIDTH = (K_DOWN > 1) ? $clog2(K_DOWN) : 1;

    // Parameter limits
    if (K_UP < 1 || K_UP > 4) begin : k_up_range
        $error("K_UP must lie in 1..4");
    end
    if (K_DOWN <= K_UP) begin : k_down_range
        $error("K_DOWN must exceed K_UP");
    end

    // ------------------------------------------------------------------------
    // Trip
    // ------------------------------------------------------------------------
    // C1..C3 are the held levels of the evaluation that began at the last
    // rising edge: they settle 1.05 to 3.6 ns after it and hold until about
    // 1 ns after the next one, so the trip is taken at that next rising edge
    // and acts there, with no cycle added to the loop.
    logic trip;
    assign trip = C1 | C2 | C3;

    // Comparator levels to the host, registered on the same rising edge
    logic [2:0] cmp_q;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) cmp_q <= '0;
        else        cmp_q <= {C3, C2, C1};

    assign {CMP3, CMP2, CMP1} = cmp_q;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // free       units outside the proactive group (units g..3: a thermometer
    //            from unit 3), 0000 after reset: the group is full
    // candidate  the unit that a trip toggles besides the group, one-hot,
    //            0000 while the group is full
    // wrapped    the round-robin pointer rests on unit 0 inside the group, so
    //            the candidate is the first free unit; else the pointer is
    //            at or above the group and is the candidate itself
    //
    // The pointer can only lie inside the group at unit 0: it moves to
    // pick + 1, which is above the group unless the pick was unit 3, and
    // then it wraps to 0.  That is why one bit and the candidate hold all of
    // the round robin.
    logic [3:0]            free;
    logic [3:0]            candidate;
    logic                  wrapped_n;       // inverted: a set flip-flop (dfstp_1) takes up to 5.4 ns to Q at the slow view
    logic [UP_WIDTH-1:0]   up_count;
    logic [DOWN_WIDTH-1:0] down_count;
    logic [3:0]            st;

    logic [3:0] group;
    logic       wrapped;
    assign group   = ~free;
    assign wrapped = ~wrapped_n;

    // Group edges, from registers: first free unit and top unit of the group
    logic [3:0] first_free;
    logic [3:0] top;
    logic       full;
    assign first_free = free & {group[2:0], 1'b1};
    assign top        = group & {1'b1, free[3:1]};
    assign full       = group[3];

    // ------------------------------------------------------------------------
    // Run counters
    // ------------------------------------------------------------------------
    // A trip extends the up run and ends the down run; a quiet cycle the
    // other way round.  The end of a run is one gate from the counter, in
    // front of the group and candidate muxes.
    logic [UP_WIDTH-1:0]   up_count_trip;
    logic [DOWN_WIDTH-1:0] down_count_quiet;
    logic                  up_done, down_done;
    assign up_done          = (up_count == UP_WIDTH'(K_UP - 1));
    assign down_done        = (down_count == DOWN_WIDTH'(K_DOWN - 1));
    assign up_count_trip    = up_done ? '0 : up_count + 1'b1;
    assign down_count_quiet = down_done ? '0 : down_count + 1'b1;

    // ------------------------------------------------------------------------
    // Next values with a trip
    // ------------------------------------------------------------------------
    // The group gains its first free unit at the end of an up run.  The
    // candidate moves one place up; from unit 3 the pointer wraps to unit 0,
    // so the candidate becomes the first free unit of the new group.
    logic [3:0] free_trip, candidate_trip, first_free_trip;
    logic       wrapped_n_trip;
    assign free_trip       = up_done ? free & {free[2:0], 1'b0} : free;
    assign first_free_trip = up_done ? {first_free[2:0], 1'b0} : first_free;
    assign candidate_trip  = {candidate[2:0], 1'b0} | (candidate[3] ? first_free_trip : 4'b0000);
    assign wrapped_n_trip  = ~(full | (candidate[3] & (group[0] | up_done)));

    // ------------------------------------------------------------------------
    // Next values without a trip
    // ------------------------------------------------------------------------
    // The group loses its top unit at the end of a down run.  A pointer at
    // unit 0 inside the group stays there, so the candidate follows the group
    // down to the old top unit; the pointer leaves the group when that was
    // unit 0.  A pointer above the group keeps its candidate.
    logic [3:0] free_quiet, candidate_quiet;
    logic       wrapped_n_quiet;
    assign free_quiet      = down_done ? free | top : free;
    assign candidate_quiet = (down_done && wrapped) ? top : candidate;
    assign wrapped_n_quiet = wrapped_n | (down_done & free[1]);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // RST_N fills the group, so every unit free-runs while it is low.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            free       <= '0;
            candidate  <= '0;
            wrapped_n  <= 1'b0;
            up_count   <= '0;
            down_count <= '0;
        end else if (trip) begin
            free       <= free_trip;
            candidate  <= candidate_trip;
            wrapped_n  <= wrapped_n_trip;
            up_count   <= up_count_trip;
            down_count <= '0;
        end else begin
            free       <= free_quiet;
            candidate  <= candidate_quiet;
            wrapped_n  <= wrapped_n_quiet;
            up_count   <= '0;
            down_count <= down_count_quiet;
        end

    // Unit state: the group toggles every cycle, the candidate on a trip.
    // The candidate is never a group unit, so the two masks never overlap.
    logic [3:0] st_quiet, st_trip;
    assign st_quiet = st ^ group;
    assign st_trip  = st ^ group ^ candidate;

    always_ff @(posedge CLK or negedge EN)
        if (!EN) st <= '0;
        else     st <= trip ? st_trip : st_quiet;

    assign {ST3, ST2, ST1, ST0} = st;

endmodule
