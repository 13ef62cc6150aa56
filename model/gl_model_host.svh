// ============================================================================
// gl_model_host.svh   the model with the benches' host around it
// ============================================================================
// Clock, enable and reset as the transistor benches give them: CLK from
// 5 ns, EN at 10 ns, RST_N released at 30 ns.  The including module drives
// i_load.

logic CLK   = 1'b0;
logic RST_N = 1'b0;
logic EN    = 1'b0;
real  i_load [3];
real  V1, V2, V3, Q_IN;
logic [3:0] ST, GROUP;
logic CMP1, CMP2, CMP3;
int   TOGGLES;

gl_model dut (
    .CLK, .RST_N, .EN,
    .I_LOAD1(i_load[0]), .I_LOAD2(i_load[1]), .I_LOAD3(i_load[2]),
    .V1, .V2, .V3, .Q_IN, .ST, .GROUP, .CMP1, .CMP2, .CMP3, .TOGGLES
);

initial begin
    #5;
    forever begin
        CLK = 1'b1;
        #5 CLK = 1'b0;
        #5;
    end
end

initial begin
    #10 EN = 1'b1;
    #20 RST_N = 1'b1;
end
