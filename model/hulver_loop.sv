`timescale 1ps / 1fs

// Times are in seconds, voltages in volts and currents in amperes. The values
// below are the plan's, for runs without +parameters=FILE.
module hulver_loop (
    input  logic en,
    input  logic ref_clock,
    output logic clk,
    output logic fb,
    output logic start,
    output logic up,
    output logic dn
);

    localparam int TableSize = 64;

    // loop filter elements
    real c1 = 0.72e-12;
    real r2 = 4.5e3;
    real c2 = 98.0e-12;
    real r3 = 1.4e3;
    real c3 = 4.5e-12;

    // pump currents against vcp, from 0 V to vdd
    real pump_volts[TableSize];
    real up_amps[TableSize];
    real down_amps[TableSize];
    int  pump_points = 0;

    // tuning curve of the picked band
    real tune_volts[TableSize];
    real tune_hertz[TableSize];
    int  tune_points = 0;

    // pfd reset pulse, and the delays of the divider chain
    real reset_pulse = 250e-12;
    real prescaler_delay = 200e-12;
    real fb_delay = 300e-12;
    int  first_toggle = 2;

    // start: filter voltages held by the precharge, start's delay after its
    // reference edge, and the vco's phase in cycles at start's crossing
    real vcp_start = 0.6;
    real vtune_start = 0.6;
    real start_delay = 400e-12;
    real start_phase = 0.0;

    real step = 1e-12;

    // state
    real vcp, vc2, vtune;
    real phase;
    real frequency;
    real pump_current;
    int  vco_edges;
    logic divider;
    logic running;

    // rising vco crossings, written where +vco_edges=FILE is given, and the
    // filter's voltages every trace_step where +trace=FILE is
    int edge_file = 0;
    int trace_file = 0;
    real trace_step = 100e-12;
    real next_trace = 0.0;

    function automatic real interpolate(input real x, input real xs[TableSize],
                                        input real ys[TableSize], input int count);
        int i;
        if (count < 2)
            $fatal(1, "hulver_loop: a table has fewer than two points");
        i = 0;
        while (i < count - 2 && x > xs[i + 1])
            i++;
        return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]);
    endfunction

    function automatic real seconds_now();
        return $realtime * 1e-12;
    endfunction

    task automatic read_parameters(input string path);
        int handle;
        string line, name;
        real first, second, third;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "hulver_loop: cannot open %s", path);
        pump_points = 0;
        tune_points = 0;
        while ($fgets(line, handle) != 0) begin
            if (line == "\n")
                continue;
            // under Verilator $sscanf gives -1 where a line ends before the
            // format does, so each kind of line is read with its own format
            void'($sscanf(line, "%s", name));
            if (name == "pump") begin
                if ($sscanf(line, "%s %g %g %g", name, first, second, third) != 4
                    || pump_points == TableSize)
                    $fatal(1, "hulver_loop: %s: bad pump row", path);
                pump_volts[pump_points] = first;
                up_amps[pump_points] = second;
                down_amps[pump_points] = third;
                pump_points++;
            end else if (name == "tune") begin
                if ($sscanf(line, "%s %g %g", name, first, second) != 3 || tune_points == TableSize)
                    $fatal(1, "hulver_loop: %s: bad tune row", path);
                tune_volts[tune_points] = first;
                tune_hertz[tune_points] = second;
                tune_points++;
            end else begin
                if ($sscanf(line, "%s %g", name, first) != 2)
                    $fatal(1, "hulver_loop: %s: unreadable line", path);
                case (name)
                    "c1": c1 = first;
                    "r2": r2 = first;
                    "c2": c2 = first;
                    "r3": r3 = first;
                    "c3": c3 = first;
                    "reset_pulse": reset_pulse = first;
                    "prescaler_delay": prescaler_delay = first;
                    "fb_delay": fb_delay = first;
                    "first_toggle": first_toggle = int'(first);
                    "vcp_start": vcp_start = first;
                    "vtune_start": vtune_start = first;
                    "start_phase": start_phase = first;
                    "start_delay": start_delay = first;
                    "step": step = first;
                    default: $fatal(1, "hulver_loop: %s: unknown parameter %s", path, name);
                endcase
            end
        end
        $fclose(handle);
    endtask

    // plan values: 0.5 mA each way, 150 MHz/V through 916 MHz at 0.6 V
    task automatic plan_tables();
        pump_points = 2;
        pump_volts[0] = 0.0;
        pump_volts[1] = 1.2;
        up_amps[0] = 0.5e-3;
        up_amps[1] = 0.5e-3;
        down_amps[0] = 0.5e-3;
        down_amps[1] = 0.5e-3;
        tune_points = 2;
        tune_volts[0] = 0.0;
        tune_volts[1] = 1.2;
        tune_hertz[0] = 916e6 - 0.6 * 150e6;
        tune_hertz[1] = 916e6 + 0.6 * 150e6;
    endtask

    initial begin
        string path;
        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);
        else
            plan_tables();
        if (pump_points < 2 || tune_points < 2)
            $fatal(1, "hulver_loop: the pump and tuning tables need two points each");
        vcp = vcp_start;
        vc2 = vcp_start;
        vtune = vtune_start;
        phase = 0.0;
        up = 1'b0;
        dn = 1'b0;
        clk = 1'b0;
        fb = 1'b0;
        clear = 1'b0;
        counter_en = 1'b0;
        divider = 1'b0;
        running = 1'b0;
        vco_edges = 0;
        if ($value$plusargs("trace=%s", path)) begin
            trace_file = $fopen(path, "w");
            if (trace_file == 0)
                $fatal(1, "hulver_loop: cannot write %s", path);
        end
        if ($value$plusargs("vco_edges=%s", path)) begin
            edge_file = $fopen(path, "w");
            if (edge_file == 0)
                $fatal(1, "hulver_loop: cannot write %s", path);
        end
    end

    // reference gate and counter. The counter's reset is released just after
    // the gate opens, so that an edge of the gated reference made by en itself
    // is not counted, as on the transistors.
    logic ref_gated;
    logic counter_en;
    logic count_fb;

    assign ref_gated = en & ref_clock;

    always @(posedge en) #10 counter_en = 1'b1;
    always @(negedge en) counter_en = 1'b0;

    counter divide (.en(counter_en), .clk(clk), .\ref (ref_gated), .fb(count_fb), .start(start));

    // fb leaves the counter a flip-flop's delay after clk
    always @(count_fb) begin
        automatic logic level = count_fb;
        fork
            begin
                #(fb_delay * 1e12) fb = level;
            end
        join_none
    end

    // pfd: two flip-flops, cleared a reset pulse after both are set, and held
    // while start is low
    logic clear;

    always @(posedge ref_gated or posedge clear or negedge start)
        if (clear || !start)
            up <= 1'b0;
        else
            up <= 1'b1;

    always @(posedge fb or posedge clear or negedge start)
        if (clear || !start)
            dn <= 1'b0;
        else
            dn <= 1'b1;

    logic both;
    assign both = up & dn;

    always @(posedge both) begin
        #(reset_pulse * 1e12) clear = 1'b1;
        #1 clear = 1'b0;
    end

    // prescaler: held while start is low. Counted from start's crossing, a
    // start delay after the reference edge, clk rises first on vco edge
    // first_toggle and then toggles on every second edge, each a prescaler
    // delay late.
    always @(posedge start) begin
        #(start_delay * 1e12);
        if (start) begin
            vco_edges = 0;
            phase = start_phase;
            running = 1'b1;
        end
    end

    always @(negedge start) begin
        running = 1'b0;
        divider = 1'b0;
    end

    task automatic vco_edge(input real late);
        logic level;
        if (edge_file != 0)
            $fwrite(edge_file, "%.15e\n", seconds_now() - late);
        if (!running)
            return;
        vco_edges++;
        if (vco_edges >= first_toggle && (vco_edges - first_toggle) % 2 == 0) begin
            divider = !divider;
            level = divider;
            fork
                begin
                    #((prescaler_delay - late) * 1e12) clk = level;
                end
            join_none
        end
    endtask

    // filter state equations and vco phase, one explicit step at a time
    always begin
        #(step * 1e12);
        if (!start) begin
            vcp = vcp_start;
            vc2 = vcp_start;
            vtune = vtune_start;
            pump_current = 0.0;
        end else begin
            pump_current = (up ? interpolate(vcp, pump_volts, up_amps, pump_points) : 0.0)
                         - (dn ? interpolate(vcp, pump_volts, down_amps, pump_points) : 0.0);
            vcp = vcp + step / c1 * (pump_current - (vcp - vc2) / r2 - (vcp - vtune) / r3);
            vc2 = vc2 + step / c2 * (vcp - vc2) / r2;
            vtune = vtune + step / c3 * (vcp - vtune) / r3;
        end
        if (trace_file != 0 && seconds_now() >= next_trace) begin
            $fwrite(trace_file, "%.6e %.6e %.6e %.6e\n", seconds_now(), vcp, vc2, vtune);
            next_trace = next_trace + trace_step;
        end
        frequency = interpolate(vtune, tune_volts, tune_hertz, tune_points);
        phase = phase + frequency * step;
        if (phase >= 1.0) begin
            phase = phase - 1.0;
            vco_edge(phase / frequency);
        end
    end

endmodule
