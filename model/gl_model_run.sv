// ============================================================================
// gl_model_run.sv     runs the model on a load-step record
// ============================================================================

`timescale 1ns/1ps

module gl_model_run;

    `include "gl_model_host.svh"

    // ------------------------------------------------------------------------
    // Load record: lines "time_ns i1 i2 i3" (A), each held to the next
    // ------------------------------------------------------------------------
    real step_time [$];
    real step_load [$][3];
    real stop_ns, from_ns;
    string loads, cycles;
    int cycle_file;

    initial begin
        int  file, code;
        real t, a, b, c;
        real row [3];
        if (!$value$plusargs("loads=%s", loads))     $fatal(1, "gl_model_run: no +loads=FILE");
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "gl_model_run: no +stop_ns=");
        if (!$value$plusargs("from_ns=%f", from_ns)) from_ns = stop_ns / 2.0;
        file = $fopen(loads, "r");
        if (file == 0) $fatal(1, "gl_model_run: cannot open %s", loads);
        while (!$feof(file)) begin
            code = $fscanf(file, "%f %f %f %f\n", t, a, b, c);
            if (code != 4) $fatal(1, "gl_model_run: unreadable line in %s", loads);
            if (step_time.size() > 0 && t <= step_time[step_time.size() - 1])
                $fatal(1, "gl_model_run: load times do not increase in %s", loads);
            row = '{a, b, c};
            step_time.push_back(t);
            step_load.push_back(row);
        end
        $fclose(file);
        if (step_time.size() == 0 || step_time[0] != 0.0) $fatal(1, "gl_model_run: %s must start at 0 ns", loads);
        cycle_file = 0;
        if ($value$plusargs("cycles=%s", cycles)) begin
            cycle_file = $fopen(cycles, "w");
            if (cycle_file == 0) $fatal(1, "gl_model_run: cannot write %s", cycles);
        end
    end

    initial begin
        i_load = '{0.0, 0.0, 0.0};
        #0;
        foreach (step_time[n]) begin
            #(step_time[n] - $realtime);
            i_load = step_load[n];
        end
    end

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------
    real v_min [3];
    real cycle_min [3];
    real e_load, q_from, e_from;
    real stored_from;
    int  toggles_from;
    real cycle_start;

    function automatic real stored();
        return 0.5 * (dut.c_layer[0] * V1 ** 2 + dut.c_layer[1] * V2 ** 2 + dut.c_layer[2] * V3 ** 2);
    endfunction

    initial begin
        automatic real dt;
        v_min     = '{10.0, 10.0, 10.0};
        cycle_min = '{10.0, 10.0, 10.0};
        e_load    = 0.0;
        #0 #0;
        dt = dut.step;
        #(dt / 2);
        forever begin
            #(dt);
            v_min[0] = (V1 < v_min[0]) ? V1 : v_min[0];
            v_min[1] = (V2 < v_min[1]) ? V2 : v_min[1];
            v_min[2] = (V3 < v_min[2]) ? V3 : v_min[2];
            cycle_min[0] = (V1 < cycle_min[0]) ? V1 : cycle_min[0];
            cycle_min[1] = (V2 < cycle_min[1]) ? V2 : cycle_min[1];
            cycle_min[2] = (V3 < cycle_min[2]) ? V3 : cycle_min[2];
            if ($realtime >= from_ns)
                e_load += (V1 * i_load[0] + V2 * i_load[1] + V3 * i_load[2]) * dt * 1e-9;
        end
    end

    // one row a cycle: the lowest level of each layer in it
    always @(posedge CLK) begin
        if (cycle_file != 0 && $realtime > 0)
            $fwrite(cycle_file, "%.3f %.6f %.6f %.6f %0d\n", $realtime, cycle_min[0], cycle_min[1], cycle_min[2],
                    $countones(GROUP));
        cycle_min = '{10.0, 10.0, 10.0};
    end

    initial begin
        #0 #0;
        #(from_ns);
        q_from       = Q_IN;
        stored_from  = stored();
        toggles_from = TOGGLES;
        #(stop_ns - from_ns);
        e_from = dut.vdd * (Q_IN - q_from) - (stored() - stored_from);
        if (e_from <= 0.0) $fatal(1, "gl_model_run: input energy less the stored change is not positive");
        $display("l1_min_v = %.6f", v_min[0]);
        $display("l2_min_v = %.6f", v_min[1]);
        $display("l3_min_v = %.6f", v_min[2]);
        $display("eff_pct = %.4f", 100.0 * e_load / e_from);
        $display("toggles_per_cycle = %.4f", (TOGGLES - toggles_from) / ((stop_ns - from_ns) / 10.0));
        $display("p_in_uw = %.4f", 1e6 * e_from / ((stop_ns - from_ns) * 1e-9));
        if (cycle_file != 0) $fclose(cycle_file);
        $finish;
    end

endmodule
