// ============================================================================
// gl_model_tb.sv      self-checking bench of the controller in the model
// ============================================================================

`timescale 1ns/1ps

module gl_model_tb;

    localparam int  K_UP   = 4;
    localparam int  K_DOWN = 8;
    localparam real FLOOR  = 1.32;
    localparam int  SEED   = 11;

    `include "gl_model_host.svh"

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int floor_fails  = 0;
    int group_fails  = 0;
    int double_fails = 0;
    int fill_fails   = 0;
    int empty_fails  = 0;
    real lowest [3]  = '{10.0, 10.0, 10.0};

    // every layer above the floor, looked at every half nanosecond
    initial begin
        #0.25;
        forever begin
            #0.5;
            foreach (lowest[k]) begin
                automatic real v = (k == 0) ? V1 : (k == 1) ? V2 : V3;
                if (v < lowest[k]) lowest[k] = v;
                if (v < FLOOR) begin
                    floor_fails++;
                    if (floor_fails <= 5) $display("FAIL layer %0d at %.4f V at %.1f ns", k + 1, v, $realtime);
                end
            end
        end
    end

    // at most one edge of each unit state between two rising clock edges
    int edges [4] = '{0, 0, 0, 0};

    for (genvar u = 0; u < 4; u++) begin : unit
        always @(ST[u]) edges[u]++;
    end

    // group size as designed: K_UP trips in a row add a unit, K_DOWN quiet
    // cycles take one away, a thermometer from unit 0.  A trip acts at a
    // rising edge, and CMP1..3 show its levels from that edge on, so each
    // cycle is checked at the falling edge that follows: the levels then
    // shown are the ones that acted, and the group is the one they set.
    int   expected  = 4;
    int   up_run    = 0;
    int   down_run  = 0;
    int   size_seen = 0;
    logic in_reset  = 1'b1;         // RST_N low at the last rising edge

    function automatic int size_of(input logic [3:0] group);
        return $countones(group);
    endfunction

    always @(posedge CLK) begin
        foreach (edges[u]) begin
            if (edges[u] > 1) begin
                double_fails++;
                if (double_fails <= 5) $display("FAIL unit %0d toggled %0d times in the cycle before %.1f ns",
                                                u, edges[u], $realtime);
            end
            edges[u] = 0;
        end
        in_reset = !RST_N;
    end

    always @(negedge CLK) begin
        automatic logic trip = CMP1 | CMP2 | CMP3;
        if (in_reset) begin
            expected = 4;
            up_run   = 0;
            down_run = 0;
        end else if (trip) begin
            down_run = 0;
            up_run++;
            if (up_run == K_UP) begin
                up_run = 0;
                if (expected < 4) expected++;
            end
        end else begin
            up_run = 0;
            down_run++;
            if (down_run == K_DOWN) begin
                down_run = 0;
                if (expected > 0) expected--;
            end
        end
        size_seen = size_of(GROUP);
        if (size_seen != expected || GROUP != 4'((1 << size_seen) - 1)) begin
            group_fails++;
            if (group_fails <= 5) $display("FAIL group %b at %.1f ns, %0d units expected", GROUP, $realtime, expected);
        end
    end

    // ------------------------------------------------------------------------
    // Load steps on every layer
    // ------------------------------------------------------------------------
    // A step is held for its time; after a step that loads one layer alone
    // the group must have grown, and once the loads are balanced again it
    // must have emptied within the drain time of four units.
    task automatic hold(input real a, input real b, input real c, input real time_ns);
        i_load = '{a, b, c};
        #(time_ns);
    endtask

    task automatic alone(input int k);
        automatic int largest = 0;
        automatic real loads [3] = '{0.0, 0.0, 0.0};
        loads[k] = 1e-3;
        i_load = loads;
        repeat (300) begin
            @(posedge CLK);
            #2;
            if (size_of(GROUP) > largest) largest = size_of(GROUP);
        end
        if (largest == 0) begin
            fill_fails++;
            $display("FAIL 1 mA on layer %0d alone: the group never grew", k + 1);
        end
        i_load = '{0.0, 0.0, 0.0};
        repeat (4 * K_DOWN + 100) @(posedge CLK);
        #2;
        if (GROUP != 4'b0000) begin
            empty_fails++;
            $display("FAIL layer %0d unloaded: group %b after %0d cycles", k + 1, GROUP, 4 * K_DOWN + 100);
        end
        $display("layer %0d alone: group grew to %0d units and emptied", k + 1, largest);
    endtask

    initial begin
        automatic int failures;
        void'($urandom(SEED));
        i_load = '{0.0, 0.0, 0.0};
        #1500;
        if (GROUP != 4'b0000) begin
            empty_fails++;
            $display("FAIL no load: group %b 1.5 us after reset", GROUP);
        end
        for (int k = 0; k < 3; k++) alone(k);

        // random steps, 20 to 200 ns long; the largest load minus the
        // smallest stays within the 1 mA mismatch
        repeat (200) begin
            automatic real base = 0.1e-3 * $urandom_range(10, 0);
            automatic real loads [3];
            foreach (loads[k]) loads[k] = base + 0.1e-3 * $urandom_range(10, 0);
            hold(loads[0], loads[1], loads[2], 20.0 * $urandom_range(10, 1));
        end
        hold(0.0, 0.0, 0.0, 2000.0);
        if (GROUP != 4'b0000) begin
            empty_fails++;
            $display("FAIL after the random steps: group %b", GROUP);
        end

        failures = floor_fails + group_fails + double_fails + fill_fails + empty_fails;
        $display("lowest layers %.4f %.4f %.4f V", lowest[0], lowest[1], lowest[2]);
        $display("%s floor: no layer below %.2f V", floor_fails == 0 ? "PASS" : "FAIL", FLOOR);
        $display("%s group: size as K_UP = %0d and K_DOWN = %0d give it, every cycle (%0d differ)",
                 group_fails == 0 ? "PASS" : "FAIL", K_UP, K_DOWN, group_fails);
        $display("%s fill and empty: each layer loaded alone", (fill_fails + empty_fails) == 0 ? "PASS" : "FAIL");
        $display("%s single toggle: no unit toggled twice in a cycle", double_fails == 0 ? "PASS" : "FAIL");
        $display("model_bench_failures = %0d", failures);
        $finish;
    end

endmodule
