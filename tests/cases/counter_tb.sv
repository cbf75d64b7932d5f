`timescale 1ps / 1ps

module counter_tb;

    localparam int RefHalf = 17467;
    localparam int ClkHalf = 2183;

    logic en;
    logic ref_clock = 1'b0;
    logic clk = 1'b0;
    logic fb, start;

    int failures = 0;
    int unknowns = 0;
    int ref_edges = 0;
    int clk_edges = 0;
    int fb_rises = 0;

    counter dut (.en(en), .clk(clk), .\ref (ref_clock), .fb(fb), .start(start));

    always #RefHalf ref_clock = !ref_clock;

    // the prescaler is held with start, so clk runs only while start is high
    always begin
        wait (start === 1'b1);
        #ClkHalf clk = 1'b1;
        #ClkHalf clk = 1'b0;
    end

    always #100
        if (fb !== 1'b0 && fb !== 1'b1 || start !== 1'b0 && start !== 1'b1) begin
            if (!unknowns)
                $display("unknown output at %0t ps: fb %b start %b", $time, fb, start);
            unknowns++;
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
        if (start) clk_edges++;
        #300;
        if (fb !== (clk_edges >= 8 && clk_edges % 8 < 4)) begin
            failures++;
            $display("fb %b after clk edge %0d at %0t ps", fb, clk_edges, $time);
        end
    end

    always @(posedge fb) fb_rises++;

    task automatic check_reset;
        #1;
        if (start !== 1'b0 || fb !== 1'b0) begin
            failures++;
            $display("en low leaves start %b fb %b at %0t ps", start, fb, $time);
        end
    endtask

    initial begin
        en = 1'b0;
        check_reset();

        // first run, en rising between ref edges
        #(5 * RefHalf + 5000) en = 1'b1;
        #1000000;
        if (fb_rises == 0 || fb_rises != clk_edges / 8) begin
            failures++;
            $display("%0d fb rises in the first run", fb_rises);
        end

        // asynchronous reset mid-count, then a second start
        en = 1'b0;
        check_reset();
        ref_edges = 0;
        clk_edges = 0;
        #(3 * RefHalf) en = 1'b1;
        #400000;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
