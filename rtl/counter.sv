// ref is a keyword of the language, so the port is an escaped identifier
module counter (
    input  logic en,
    input  logic clk,
    input  logic \ref ,
    output logic fb,
    output logic start
);

    // start timer on ref
    logic [2:0] ref_count;

    always_ff @(posedge \ref  or negedge en) begin
        if (!en) begin
            ref_count <= 3'd0;
            start <= 1'b0;
        end else if (!start) begin
            ref_count <= ref_count + 3'd1;
            start <= ref_count == 3'd4;
        end
    end

    // divide by 8 on clk
    // start is the reset of this domain. It is released while clk is static,
    // because the prescaler is held by the same signal.
    logic [2:0] clk_count;

    always_ff @(posedge clk or negedge start) begin
        if (!start) begin
            clk_count <= 3'd0;
            fb <= 1'b0;
        end else begin
            clk_count <= clk_count + 3'd1;
            if (clk_count == 3'd7)
                fb <= 1'b1;
            else if (clk_count == 3'd3)
                fb <= 1'b0;
        end
    end

endmodule
