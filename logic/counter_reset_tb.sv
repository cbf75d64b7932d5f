`timescale 1ps / 1ps

// The kit's cell models start unknown: from reset on, every output must be
// known. Unknown outputs are counted every 100 ps.
module counter_reset_tb;

    localparam int RefHalf = 17467;
    localparam int ClkHalf = 2183;
    // the models have no delays: the reset is in place 1 ns after en falls
    localparam int Settle = 1000;

    logic en = 1'b0;
    logic ref_clock = 1'b0;
    logic clk = 1'b0;
    wire fb, start;

    int failures = 0;
    int unknowns = 0;
    int ref_edges = 0;
    int clk_edges = 0;
    int fb_rises = 0;
    bit counting = 0;

    counter dut (.en(en), .clk(clk), .\ref (ref_clock), .fb(fb), .start(start));

    always #RefHalf ref_clock = !ref_clock;

    // the prescaler is held with start, so clk runs only while start is high
    always begin
        wait (start === 1'b1);
        #ClkHalf clk = 1'b1;
        #ClkHalf clk = 1'b0;
    end

    initial #Settle counting = 1;

    always #100
        if (counting) begin
            if (fb !== 1'b0 && fb !== 1'b1) begin
                if (!unknowns) $display("fb unknown at %0t ps", $time);
                unknowns++;
            end
            if (start !== 1'b0 && start !== 1'b1) begin
                if (!unknowns) $display("start unknown at %0t ps", $time);
                unknowns++;
            end
        end

    always @(posedge ref_clock) begin
        if (en) ref_edges++;
        #100;
        if (start !== (en && ref_edges >= 5)) begin
            failures++;
            $display("start %b after ref edge %0d at %0t ps", start, ref_edges, $time);
        end
    end

    always @(posedge clk) begin
        if (start === 1'b1) clk_edges++;
        #300;
        if (fb !== (clk_edges >= 8 && clk_edges % 8 < 4)) begin
            failures++;
            $display("fb %b after clk edge %0d at %0t ps", fb, clk_edges, $time);
        end
    end

    always @(posedge fb) fb_rises++;

    task automatic check_reset(input string when);
        if (start !== 1'b0 || fb !== 1'b0) begin
            failures++;
            $display("%s: start %b fb %b at %0t ps", when, start, fb, $time);
        end
    endtask

    initial begin
        // the reset: en low for three ref periods
        #Settle check_reset("en held low");
        #(6 * RefHalf - Settle + 5000) check_reset("en held low");

        // en rises between ref edges; start at the fifth edge, then fb runs
        en = 1'b1;
        #1000000;
        if (fb_rises == 0 || fb_rises != clk_edges / 8) begin
            failures++;
            $display("%0d fb rises for %0d clk edges", fb_rises, clk_edges);
        end

        // en falls in the middle of a count, then a second start
        en = 1'b0;
        #Settle check_reset("en low mid-count");
        ref_edges = 0;
        clk_edges = 0;
        fb_rises = 0;
        #(3 * RefHalf) en = 1'b1;
        #400000;
        if (fb_rises == 0 || fb_rises != clk_edges / 8) begin
            failures++;
            $display("%0d fb rises for %0d clk edges after the second start", fb_rises, clk_edges);
        end

        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
