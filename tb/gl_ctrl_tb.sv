// ============================================================================
// gl_ctrl_tb.sv       self-checking testbench of the ladder controller
// ============================================================================

`timescale 1ns/1ps

module gl_ctrl_tb;

    localparam int K_UP   = 4;
    localparam int K_DOWN = 8;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic EN    = 1'b0;
    logic C1    = 1'b0;
    logic C2    = 1'b0;
    logic C3    = 1'b0;
    wire  ST0, ST1, ST2, ST3, CMP1, CMP2, CMP3;

    // Device under test
    // The synthesised netlist has no parameters, so it is built with the same defaults.
`ifdef GATE_LEVEL
    gl_ctrl dut (.*);
`else
    gl_ctrl #(.K_UP(K_UP), .K_DOWN(K_DOWN)) dut (.*);
`endif

    wire [3:0] st_bus  = {ST3, ST2, ST1, ST0};
    wire [2:0] cmp_bus = {CMP3, CMP2, CMP1};

    // Clock, 100 MHz
    initial forever begin
        #5 CLK = 1'b1;
        #5 CLK = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    int         model_size;
    int         model_pointer;
    int         model_ups;
    int         model_downs;
    logic [2:0] model_cmp;
    logic [3:0] model_st;
    logic [3:0] model_group_used;
    int         model_size_used;
    int         model_pick_used;

    function automatic logic [3:0] mask_of(input int size);
        return 4'((1 << size) - 1);
    endfunction

    function automatic int pick_of(input int size, input int pointer);
        return (pointer < size) ? size : pointer;
    endfunction

    // The comparator levels act at the rising edge that ends their cycle,
    // and CMP1..3 show them from that edge on.
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) model_cmp <= 3'b000;
        else        model_cmp <= {C3, C2, C1};

    always @(posedge CLK or negedge EN) begin
        if (!EN) begin
            model_st <= 4'b0000;
        end else begin
            logic [3:0] toggle;
            toggle = mask_of(model_size);
            if ({C3, C2, C1} != 3'b000 && model_size < 4)
                toggle[pick_of(model_size, model_pointer)] = 1'b1;
            model_st <= model_st ^ toggle;
        end
    end

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            model_size    <= 4;
            model_pointer <= 0;
            model_ups     <= 0;
            model_downs   <= 0;
        end else begin
            model_group_used <= mask_of(model_size);
            model_size_used  <= model_size;
            model_pick_used  <= (model_size < 4) ? pick_of(model_size, model_pointer) : -1;
            if ({C3, C2, C1} != 3'b000) begin
                model_downs <= 0;
                if (model_size < 4) model_pointer <= (pick_of(model_size, model_pointer) + 1) % 4;
                if (model_ups + 1 == K_UP) begin
                    model_ups <= 0;
                    if (model_size < 4) model_size <= model_size + 1;
                end else begin
                    model_ups <= model_ups + 1;
                end
            end else begin
                model_ups <= 0;
                if (model_downs + 1 == K_DOWN) begin
                    model_downs <= 0;
                    if (model_size > 0) model_size <= model_size - 1;
                end else begin
                    model_downs <= model_downs + 1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Observation and checks, once a cycle
    // ------------------------------------------------------------------------
    int unknown_fails   = 0;
    int model_fails     = 0;
    int double_fails    = 0;
    int robin_fails     = 0;
    int robin_trips     = 0;
    int reset_fails     = 0;
    int reset_cycles    = 0;
    int enable_fails    = 0;
    int enable_cycles   = 0;
    int samples         = 0;
    int picks [4]       = '{0, 0, 0, 0};

    int         edges [4] = '{0, 0, 0, 0};
    logic [3:0] st_last   = 4'b0000;
    bit         async_event = 1'b1;
    logic [3:0] st_before;
    int         edges_seen;
    bit         quiet_seen;
    int         quiet_size;

    for (genvar i = 0; i < 4; i++) begin : edge_count
        always @(posedge st_bus[i] or negedge st_bus[i]) edges[i]++;
    end

    function automatic int ones(input logic [3:0] value);
        return int'(value[0]) + int'(value[1]) + int'(value[2]) + int'(value[3]);
    endfunction

    // Sample 9 ns after the rising edge
    task automatic check();
        logic [3:0] toggled;
        bit         clean;
        bit         trip;

        samples++;
        quiet_seen = 1'b0;

        if ((^{st_bus, cmp_bus}) === 1'bx) begin
            unknown_fails++;
            if (unknown_fails <= 5) $display("FAIL unknown output at %0t: ST=%b CMP=%b", $time, st_bus, cmp_bus);
        end

        if (st_bus !== model_st || cmp_bus !== model_cmp) begin
            model_fails++;
            if (model_fails <= 5)
                $display("FAIL model mismatch at %0t: ST=%b expected %b, CMP=%b expected %b",
                         $time, st_bus, model_st, cmp_bus, model_cmp);
        end

        toggled = st_bus ^ st_last;
        clean   = !async_event && RST_N && EN;
        trip    = |cmp_bus;

        if (clean) begin
            for (int i = 0; i < 4; i++)
                if (edges[i] > 1) double_fails++;

            if (!trip) begin
                quiet_seen = 1'b1;
                quiet_size = ones(toggled);
                if (toggled !== mask_of(quiet_size)) begin
                    robin_fails++;
                    $display("FAIL quiet toggles %b are not units 0..g-1 at %0t", toggled, $time);
                end
            end else begin
                logic [3:0] extra;
                extra = toggled & ~model_group_used;
                if ((toggled & model_group_used) !== model_group_used) begin
                    robin_fails++;
                    $display("FAIL group units idle at %0t: toggled %b, group %b", $time, toggled, model_group_used);
                end
                if (model_size_used < 4) begin
                    robin_trips++;
                    if (ones(extra) != 1 || (extra & model_group_used) != 0 || extra !== 4'(1 << model_pick_used)) begin
                        robin_fails++;
                        $display("FAIL round robin at %0t: toggled %b, group %b", $time, toggled, model_group_used);
                    end else begin
                        picks[model_pick_used]++;
                    end
                end else if (extra !== 4'b0000) begin
                    robin_fails++;
                    $display("FAIL extra toggle with a full group at %0t: toggled %b", $time, toggled);
                end
            end
        end

        st_before  = st_last;
        edges_seen = edges[0] + edges[1] + edges[2] + edges[3];
        for (int i = 0; i < 4; i++) edges[i] = 0;
        st_last     = st_bus;
        async_event = 1'b0;
    endtask

    // One clock cycle: controls at 2.5 ns, comparator levels at 3.6 ns, check at 9 ns
    task automatic cycle(input logic [2:0] c, input logic rst_n = 1'b1, input logic en = 1'b1);
        @(posedge CLK);
        #2.5 if (RST_N !== rst_n || EN !== en) async_event = 1'b1;
        RST_N = rst_n;
        EN    = en;
        #1.1 {C3, C2, C1} = c;
        #5.4 check();
    endtask

    // Quiet cycles until one shows the group size
    task automatic observe_size(output int size);
        do cycle(3'b000); while (!quiet_seen);
        size = quiet_size;
    endtask

    // Empty the group
    task automatic drain(output bit ok);
        int size;
        repeat (4 * K_DOWN + 2) cycle(3'b000);
        observe_size(size);
        ok = (size == 0);
    endtask

    // Deterministic random numbers
    logic [31:0] random_state = 32'h1d2c_3b4a;
    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic logic [2:0] random_levels(input int percent);
        logic [2:0] c;
        for (int i = 0; i < 3; i++) c[i] = (next_random() % 100) < 32'(percent);
        return c;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int failures = 0;

    initial begin
        int sizes [$];
        int runs  [$];
        int size;
        int fill_trips;
        int shrink_fails;
        int hold_fails;
        int fill_fails;
        bit ok;

        // Power-up with RST_N and EN low
        repeat (3) cycle(3'b000, 1'b0, 1'b0);
        if (st_bus !== 4'b0000) enable_fails++;

        // Free run while RST_N is low
        cycle(3'b000, 1'b0, 1'b1);
        repeat (6) begin
            cycle(random_levels(50), 1'b0, 1'b1);
            reset_cycles++;
            if (st_bus !== ~st_before) reset_fails++;
        end

        // Test 3: hysteresis, quiet cycles after release
        cycle(3'b000, 1'b1, 1'b1);
        repeat (5 * K_DOWN) begin
            cycle(3'b000);
            if (quiet_seen) sizes.push_back(quiet_size);
        end
        shrink_fails = 0;
        for (int level = 4; level >= 1; level--) begin
            int count;
            count = 0;
            foreach (sizes[i]) if (sizes[i] == level) count++;
            runs.push_back(count);
            if (count != K_DOWN) shrink_fails++;
        end
        for (int i = 1; i < sizes.size(); i++) if (sizes[i] > sizes[i-1]) shrink_fails++;
        if (sizes[sizes.size()-1] != 0) shrink_fails++;
        $display("%s hysteresis shrink: quiet cycles at g = 4 3 2 1: %0d %0d %0d %0d (K_down %0d)",
                 shrink_fails == 0 ? "PASS" : "FAIL", runs[0], runs[1], runs[2], runs[3], K_DOWN);
        failures += (shrink_fails != 0);

        // Test 2 (DR1): fill from an empty group with a continuous trip
        fill_trips = 0;
        fill_fails = 0;
        for (int n = 1; n <= 4 * K_UP + 1; n++) begin
            drain(ok);
            if (!ok) fill_fails++;
            repeat (n) cycle(3'b001);
            observe_size(size);
            if (size != ((n / K_UP < 4) ? n / K_UP : 4)) fill_fails++;
            if (size == 4 && fill_trips == 0) fill_trips = n;
        end
        if (fill_trips == 0 || fill_trips > 4 * K_UP) fill_fails++;
        $display("%s DR1 fill: group 0 -> 4 after %0d consecutive trip cycles (limit 4*K_up = %0d), %.1f ns from C1 rising",
                 fill_fails == 0 ? "PASS" : "FAIL", fill_trips, 4 * K_UP, 10.0 * fill_trips - 3.6);
        failures += (fill_fails != 0);

        // Test 3: hysteresis, short trip runs and quiet gaps hold the group
        hold_fails = 0;
        drain(ok);
        repeat (2 * K_UP) cycle(3'b010);
        observe_size(size);
        if (size != 2) hold_fails++;
        repeat (6 * K_DOWN) begin
            repeat (K_UP - 1) cycle(3'b100);
            cycle(3'b000);
            if (quiet_seen && quiet_size != 2) hold_fails++;
        end
        $display("%s hysteresis hold: %0d trips then one quiet cycle, repeated %0d times, kept g = 2",
                 hold_fails == 0 ? "PASS" : "FAIL", K_UP - 1, 6 * K_DOWN);
        failures += (hold_fails != 0);

        // Test 6: round robin under random trips
        for (int segment = 0; segment < 16; segment++) begin
            int percent;
            percent = (segment % 4 == 0) ? 5 : (segment % 4 == 1) ? 20 : (segment % 4 == 2) ? 40 : 70;
            repeat (60) cycle(random_levels(percent));
        end

        // Test 4: RST_N low in operation
        repeat (K_DOWN * 5) cycle(3'b000);
        cycle(random_levels(30), 1'b0, 1'b1);
        repeat (12) begin
            cycle(random_levels(30), 1'b0, 1'b1);
            reset_cycles++;
            if (st_bus !== ~st_before || cmp_bus !== 3'b000) reset_fails++;
        end
        repeat (40) cycle(random_levels(30));

        // Test 5: EN low, with a reset pulse inside
        cycle(random_levels(30), 1'b1, 1'b0);
        for (int i = 0; i < 24; i++) begin
            cycle(random_levels(40), (i < 8 || i > 12), 1'b0);
            enable_cycles++;
            if (st_bus !== 4'b0000 || edges_seen != 0) enable_fails++;
        end
        repeat (60) cycle(random_levels(30));

        // Summary
        $display("%s reset: no unknown output in %0d sampled cycles", unknown_fails == 0 ? "PASS" : "FAIL", samples);
        $display("%s model: outputs equal the reference model in %0d cycles (%0d differ)",
                 model_fails == 0 ? "PASS" : "FAIL", samples, model_fails);
        $display("%s RST_N low: every unit toggled in %0d of %0d cycles",
                 reset_fails == 0 ? "PASS" : "FAIL", reset_cycles - reset_fails, reset_cycles);
        $display("%s EN low: ST held at 0 in %0d of %0d cycles",
                 enable_fails == 0 ? "PASS" : "FAIL", enable_cycles - enable_fails, enable_cycles);
        $display("%s round robin: %0d extra toggles, none to a group unit, picks per unit %0d %0d %0d %0d",
                 robin_fails == 0 ? "PASS" : "FAIL", robin_trips, picks[0], picks[1], picks[2], picks[3]);
        $display("%s single toggle: no unit toggled twice in a cycle", double_fails == 0 ? "PASS" : "FAIL");
        failures += (unknown_fails != 0) + (model_fails != 0) + (reset_fails != 0) + (enable_fails != 0)
                  + (robin_fails != 0) + (double_fails != 0);

        if (failures != 0) $fatal(1, "FAIL gl_ctrl: %0d checks failed", failures);
        $display("PASS gl_ctrl: every check passed");
        $finish;
    end

endmodule
