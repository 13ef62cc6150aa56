// ============================================================================
// gl_ctrl.sv          hybrid single-bound ladder controller, layer 1
// ============================================================================

// K_UP = 4: the layer answers a new group unit over several cycles, so
// trips run on after each step; with K_UP = 2 the group overshot by one or
// two units and layer 1 cycled 62-80 mV at the fast corners
// (doc/failures/ripple-limit-cycle.md).  K_DOWN = 8 > K_UP keeps hysteresis.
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

    logic [2:0]            cmp_q;
    logic [3:0]            st;
    logic [3:0]            group;
    logic [1:0]            pointer;
    logic [UP_WIDTH-1:0]   up_count;
    logic [DOWN_WIDTH-1:0] down_count;

    // Comparator levels
    // C1..C3 settle 3.6 ns after CLK rises, so they are taken on the falling edge.
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) cmp_q <= '0;
        else        cmp_q <= {C3, C2, C1};

    assign {CMP3, CMP2, CMP1} = cmp_q;

    logic trip;
    assign trip = |cmp_q;

    // Round-robin pick
    // The group is a thermometer (units 0..g-1), so the first free unit is g.
    logic [1:0] first_free;
    logic       group_full;
    logic [1:0] pick;
    logic [3:0] extra;

    always_comb begin
        first_free = 2'd0;
        for (int i = 3; i >= 0; i--)
            if (!group[i]) first_free = 2'(i);
    end

    assign group_full = &group;
    assign pick       = group[pointer] ? first_free : pointer;
    assign extra      = (trip && !group_full) ? 4'b0001 << pick : 4'b0000;

    // Unit state
    // RST_N sets the whole group, so every unit free-runs while it is low.
    always_ff @(posedge CLK or negedge EN)
        if (!EN) st <= '0;
        else     st <= st ^ (group | extra);

    assign {ST3, ST2, ST1, ST0} = st;

    // Group size, pointer and run counters
    logic up_done, down_done;
    assign up_done   = (up_count   == UP_WIDTH'(K_UP - 1));
    assign down_done = (down_count == DOWN_WIDTH'(K_DOWN - 1));

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            group      <= 4'b1111;
            pointer    <= '0;
            up_count   <= '0;
            down_count <= '0;
        end else if (trip) begin
            down_count <= '0;
            up_count   <= up_done ? '0 : up_count + 1'b1;
            if (up_done) group <= {group[2:0], 1'b1};
            if (!group_full) pointer <= pick + 2'd1;
        end else begin
            up_count   <= '0;
            down_count <= down_done ? '0 : down_count + 1'b1;
            if (down_done) group <= {1'b0, group[3:1]};
        end

endmodule
