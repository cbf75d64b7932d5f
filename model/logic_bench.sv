`timescale 1ps / 1fs

// the counter in the loop model with the plan's values, from enable
module logic_bench;

    localparam real RefHalf = 0.5e12 / 28.625e6;
    localparam real Settle = 1000.0;

    logic en = 1'b0;
    logic ref_clock = 1'b0;
    logic ref_running = 1'b1;
    logic clk, fb, start, up, dn;

    hulver_loop loop (.en(en), .ref_clock(ref_clock), .clk(clk), .fb(fb), .start(start),
                      .up(up), .dn(dn));

    int divide_failures = 0;
    int start_failures = 0;
    int reset_failures = 0;
    int toggle_failures = 0;
    int missing_failures = 0;

    int ref_edges = 0;
    int clk_edges = 0;
    int fb_rises = 0;

    always begin
        #(RefHalf);
        if (ref_running)
            ref_clock = !ref_clock;
    end

    // start on the fifth ref edge after en, and never before
    always @(posedge ref_clock) begin
        automatic int edge_number;
        if (en)
            ref_edges++;
        edge_number = ref_edges;
        #(Settle);
        if (en && start !== (edge_number >= 5)) begin
            start_failures++;
            $display("start %b after ref edge %0d at %0t", start, edge_number, $realtime);
        end
    end

    // fb rises on every eighth clk edge after start and falls four edges later
    always @(posedge clk) begin
        automatic int edge_number;
        if (start)
            clk_edges++;
        edge_number = clk_edges;
        #(Settle);
        if (start && fb !== (edge_number >= 8 && edge_number % 8 < 4)) begin
            divide_failures++;
            $display("fb %b after clk edge %0d at %0t", fb, edge_number, $realtime);
        end
    end

    always @(posedge fb) fb_rises++;

    task automatic restart_counts();
        ref_edges = 0;
        clk_edges = 0;
        fb_rises = 0;
    endtask

    task automatic check_reset(input string when);
        #(Settle);
        if (start !== 1'b0 || fb !== 1'b0) begin
            reset_failures++;
            $display("%s: start %b fb %b at %0t", when, start, fb, $realtime);
        end
    endtask

    task automatic wait_ref_periods(input real periods);
        #(2.0 * RefHalf * periods);
    endtask

    initial begin
        // first run, en while ref is low
        wait_ref_periods(2);
        @(negedge ref_clock) #(0.3 * RefHalf);
        en = 1'b1;
        wait_ref_periods(60);
        if (fb_rises < 50) begin
            divide_failures++;
            $display("%0d fb rises in 60 ref periods", fb_rises);
        end

        // en low mid-run resets both domains
        #(0.37 * RefHalf);
        en = 1'b0;
        check_reset("after en fell mid-run");
        restart_counts();
        wait_ref_periods(3);

        // a second start, en while ref is high
        @(posedge ref_clock) #(0.3 * RefHalf);
        en = 1'b1;
        wait_ref_periods(20);
        if (fb_rises < 10) begin
            divide_failures++;
            $display("%0d fb rises after the second start", fb_rises);
        end
        en = 1'b0;
        check_reset("after the second run");
        restart_counts();

        // en toggling, each time for fewer than five ref edges
        repeat (6) begin
            en = 1'b1;
            wait_ref_periods(3.5);
            if (start !== 1'b0) begin
                toggle_failures++;
                $display("start %b while en toggles at %0t", start, $realtime);
            end
            en = 1'b0;
            restart_counts();
            wait_ref_periods(0.7);
        end

        // a missing reference, held low and then high
        ref_running = 1'b0;
        en = 1'b1;
        wait_ref_periods(10);
        ref_clock = 1'b1;
        wait_ref_periods(10);
        if (start !== 1'b0 || fb !== 1'b0) begin
            missing_failures++;
            $display("start %b fb %b without a reference at %0t", start, fb, $realtime);
        end
        en = 1'b0;
        ref_clock = 1'b0;
        ref_running = 1'b1;
        restart_counts();
        wait_ref_periods(2);

        // the reference back, a third start
        en = 1'b1;
        wait_ref_periods(12);
        if (fb_rises < 5) begin
            divide_failures++;
            $display("%0d fb rises after the reference came back", fb_rises);
        end

        $display("divide_failures = %0d", divide_failures);
        $display("start_failures = %0d", start_failures);
        $display("reset_failures = %0d", reset_failures);
        $display("toggle_failures = %0d", toggle_failures);
        $display("missing_failures = %0d", missing_failures);
        $display("failures = %0d", divide_failures + start_failures + reset_failures
                 + toggle_failures + missing_failures);
        $finish;
    end

endmodule
