// ============================================================================
// gl_ctrl_replay.sv   replays sampled bench levels through the RTL
// ============================================================================

`timescale 1ns/1ps

module gl_ctrl_replay;

    // One row a cycle: RST_N EN C3 C2 C1.  The levels are those of the
    // evaluation begun at the cycle's rising edge, which the next rising
    // edge takes (gl_ctrl acts on them there, and CMP1..3 show them).
    localparam int MAX_CYCLES = 4096;

    logic [4:0] rows [MAX_CYCLES];
    int         cycles;
    string      stimulus;
    string      response;
    int         file;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic EN    = 1'b0;
    logic C1    = 1'b0;
    logic C2    = 1'b0;
    logic C3    = 1'b0;
    wire  ST0, ST1, ST2, ST3, CMP1, CMP2, CMP3;

    gl_ctrl dut (.*);

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("response=%s", response)
            || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "usage: +stimulus=FILE +response=FILE +cycles=N");
        if (cycles < 1 || cycles > MAX_CYCLES) $fatal(1, "cycles out of range: %0d", cycles);
        $readmemb(stimulus, rows, 0, cycles - 1);
        file = $fopen(response, "w");
        if (file == 0) $fatal(1, "cannot write %s", response);

        // Power-up levels of cycle 1 hold from time 0
        {RST_N, EN} = rows[0][4:3];

        // Edge k at 10k ns: controls at 2.5 ns, levels at 3.6 ns (the
        // comparators' settle) held to 3.6 ns after edge k + 1, outputs at
        // 9.5 ns, as the bench reads them
        #10;
        for (int k = 0; k < cycles; k++) begin
            if ((^rows[k]) === 1'bx) $fatal(1, "stimulus row %0d is unreadable", k + 1);
            CLK = 1'b1;
            #2.5 {RST_N, EN} = rows[k][4:3];
            #1.1 {C3, C2, C1} = rows[k][2:0];
            #1.4 CLK = 1'b0;
            #4.5 $fdisplay(file, "%b%b%b%b %b%b%b", ST3, ST2, ST1, ST0, CMP3, CMP2, CMP1);
            #0.5;
        end
        $fclose(file);
        $finish;
    end

endmodule
