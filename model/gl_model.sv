// ============================================================================
// gl_model.sv         real-number model of the ladder converter
// ============================================================================

`timescale 1ns/1ps

module gl_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  real        I_LOAD1,
    input  real        I_LOAD2,
    input  real        I_LOAD3,
    output real        V1,
    output real        V2,
    output real        V3,
    output real        Q_IN,
    output logic [3:0] ST,
    output logic [3:0] GROUP,
    output logic       CMP1,
    output logic       CMP2,
    output logic       CMP3,
    output int         TOGGLES
);

    // ------------------------------------------------------------------------
    // Parameters, from the block benches (file named by +params=)
    // ------------------------------------------------------------------------
    real vdd;                        // input, V
    real c_layer [3];                // layer decoupling, F
    real c_fly;                      // one flying capacitor, F
    real alpha;                      // share of its error that one connection settles
    real q_unit  [3];                // charge one unit toggle draws from each layer, C
    real i_bias  [3];                // constant control current of each layer, A
    real i_logic_idle;               // controller logic on layer 1, no unit toggling, A
    real i_logic_full;               // the same, every unit toggling every cycle, A
    real v_th    [3];                // comparator threshold at the layer, V
    real t_cmp   [3];                // CLK rise to CMPk at the logic, ns
    real t_switch;                   // unit state edge to the new phase's switches on, ns
    real step;                       // integration step, ns

    function automatic void set_parameter(input string name, input real value);
        case (name)
            "vdd":          vdd          = value;
            "c_layer1":     c_layer[0]   = value;
            "c_layer2":     c_layer[1]   = value;
            "c_layer3":     c_layer[2]   = value;
            "c_fly":        c_fly        = value;
            "alpha":        alpha        = value;
            "q_unit1":      q_unit[0]    = value;
            "q_unit2":      q_unit[1]    = value;
            "q_unit3":      q_unit[2]    = value;
            "i_bias1":      i_bias[0]    = value;
            "i_bias2":      i_bias[1]    = value;
            "i_bias3":      i_bias[2]    = value;
            "i_logic_idle": i_logic_idle = value;
            "i_logic_full": i_logic_full = value;
            "v_th1":        v_th[0]      = value;
            "v_th2":        v_th[1]      = value;
            "v_th3":        v_th[2]      = value;
            "t_cmp1_ns":    t_cmp[0]     = value;
            "t_cmp2_ns":    t_cmp[1]     = value;
            "t_cmp3_ns":    t_cmp[2]     = value;
            "t_switch_ns":  t_switch     = value;
            "step_ns":      step         = value;
            default: $fatal(1, "gl_model: unknown parameter '%s'", name);
        endcase
    endfunction

    localparam int COUNT = 22;
    int    loaded;
    string loaded_names [$];

    initial begin
        string path, name;
        int    file, code;
        real   value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "gl_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gl_model: cannot open %s", path);
        loaded = 0;
        while (!$feof(file)) begin
            code = $fscanf(file, "%s %f\n", name, value);
            if (code == 2) begin
                foreach (loaded_names[i])
                    if (loaded_names[i] == name) $fatal(1, "gl_model: parameter '%s' given twice", name);
                loaded_names.push_back(name);
                set_parameter(name, value);
                loaded++;
            end else if (code > 0 || !$feof(file)) begin
                $fatal(1, "gl_model: unreadable line in %s", path);
            end
        end
        $fclose(file);
        if (loaded != COUNT) $fatal(1, "gl_model: %0d parameters in %s, %0d needed", loaded, path, COUNT);
        if (!(alpha > 0.0 && alpha <= 1.0)) $fatal(1, "gl_model: alpha %g outside (0, 1]", alpha);
    end

    // ------------------------------------------------------------------------
    // Layers: nodes VL and VH float on their capacitors, VIN is the source
    // ------------------------------------------------------------------------
    real vl, vh;
    real q_in;
    real determinant;

    // charge q leaves layer k's upper rail and enters its lower rail
    function automatic void draw(input int k, input real q);
        real dq_l, dq_h, dv_l, dv_h;
        dq_l = 0.0;
        dq_h = 0.0;
        case (k)
            0: dq_l = -q;
            1: begin dq_h = -q; dq_l = q; end
            default: begin dq_h = q; q_in += q; end
        endcase
        dv_l = ((c_layer[1] + c_layer[2]) * dq_l + c_layer[1] * dq_h) / determinant;
        dv_h = (c_layer[1] * dq_l + (c_layer[0] + c_layer[1]) * dq_h) / determinant;
        vl += dv_l;
        vh += dv_h;
        // the top capacitor gives back to VIN what VH takes from it
        q_in -= c_layer[2] * dv_h;
    endfunction

    function automatic real layer(input int k);
        case (k)
            0:       return vl;
            1:       return vh - vl;
            default: return vdd - vh;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Flying capacitors: column A (a0-a1-a2) and B (b0-b1-b2) of each unit
    // ------------------------------------------------------------------------
    // cap 0: a0-a1, 1: a1-a2, 2: b0-b1, 3: b1-b2.  ST high is phase P: column A
    // on rails (0, VL, VH), column B on (VL, VH, VIN); phase Q swaps them.
    real vc [4][4];

    function automatic int position(input int cap, input logic phase_p);
        case (cap)
            0:       return phase_p ? 0 : 1;
            1:       return phase_p ? 1 : 2;
            2:       return phase_p ? 1 : 0;
            default: return phase_p ? 2 : 1;
        endcase
    endfunction

    // one connection: each capacitor settles alpha of its error to its layer
    function automatic void connect(input int unit, input logic phase_p);
        int  k;
        real dq;
        for (int cap = 0; cap < 4; cap++) begin
            k  = position(cap, phase_p);
            dq = alpha * c_fly * (layer(k) - vc[unit][cap]);
            vc[unit][cap] += dq / c_fly;
            draw(k, dq);
        end
        for (int j = 0; j < 3; j++) draw(j, q_unit[j]);
        TOGGLES++;
    endfunction

    // ------------------------------------------------------------------------
    // Comparators: the compensated tap follows the layer, so each trips on
    // its layer at the CLK edge; CMPk reaches the logic t_cmp later
    // ------------------------------------------------------------------------
    logic [2:0] decision;

    for (genvar k = 0; k < 3; k++) begin : rail
        always @(posedge CLK) begin
            automatic logic below = layer(k) < v_th[k];
            fork
                begin
                    #(t_cmp[k]);
                    decision[k] = below;
                end
            join_none
        end
    end

    // ------------------------------------------------------------------------
    // Controller: the RTL itself
    // ------------------------------------------------------------------------
    logic [3:0] st;
    logic [2:0] held;

    gl_ctrl xctrl (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .C1(decision[0]), .C2(decision[1]), .C3(decision[2]),
        .ST0(st[0]), .ST1(st[1]), .ST2(st[2]), .ST3(st[3]),
        .CMP1(held[0]), .CMP2(held[1]), .CMP3(held[2])
    );

    // ------------------------------------------------------------------------
    // Phase edges: the new phase closes t_switch after the state edge, and on
    // EN rising every unit closes the phase of its state
    // ------------------------------------------------------------------------
    for (genvar u = 0; u < 4; u++) begin : unit
        always @(st[u] or posedge EN) begin
            automatic logic phase_p = st[u];
            if (EN)
                fork
                    begin
                        #(t_switch);
                        if (EN) connect(u, phase_p);
                    end
                join_none
        end
    end

    // ------------------------------------------------------------------------
    // Loads and control currents, integrated each step
    // ------------------------------------------------------------------------
    logic [3:0] st_before;
    real        rate;

    always @(posedge CLK) begin
        rate      = $countones(st ^ st_before) / 4.0;
        st_before = st;
    end

    initial begin
        automatic real dt;
        decision  = '0;
        st_before = '0;
        rate      = 0.0;
        TOGGLES   = 0;
        q_in      = 0.0;
        #0;
        determinant = (c_layer[0] + c_layer[1]) * (c_layer[1] + c_layer[2]) - c_layer[1] ** 2;
        vl = vdd / 3.0;
        vh = 2.0 * vdd / 3.0;
        foreach (vc[u, cap]) vc[u][cap] = vdd / 3.0;
        dt = step * 1e-9;
        forever begin
            #(step);
            draw(0, (I_LOAD1 + i_bias[0] + i_logic_idle + rate * (i_logic_full - i_logic_idle)) * dt);
            draw(1, (I_LOAD2 + i_bias[1]) * dt);
            draw(2, (I_LOAD3 + i_bias[2]) * dt);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always_comb begin
        V1    = vl;
        V2    = vh - vl;
        V3    = vdd - vh;
        Q_IN  = q_in;
        ST    = st;
        GROUP = xctrl.group;
        {CMP3, CMP2, CMP1} = held;
    end

endmodule
