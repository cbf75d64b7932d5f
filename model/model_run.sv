`timescale 1ps / 1fs

// the loop from enable: en rises en_time after time 0, and ref's first rising
// edge is at ref_first (+en_time=, +ref_first=, +stop=, all in seconds)
module model_run;

    localparam real RefPeriod = 1.0 / 28.625e6;

    real en_time = 0.6e-9;
    real ref_first = 0.4e-9;
    real stop = 2.0e-6;
    int  edge_file = 0;

    logic en = 1'b0;
    logic ref_clock = 1'b0;
    logic clk, fb, start, up, dn;

    hulver_loop loop (.en(en), .ref_clock(ref_clock), .clk(clk), .fb(fb), .start(start),
                      .up(up), .dn(dn));

    initial begin
        string path;
        void'($value$plusargs("en_time=%g", en_time));
        void'($value$plusargs("ref_first=%g", ref_first));
        void'($value$plusargs("stop=%g", stop));
        if ($value$plusargs("logic_edges=%s", path)) begin
            edge_file = $fopen(path, "w");
            if (edge_file == 0)
                $fatal(1, "model_run: cannot write %s", path);
        end
        fork
            begin
                #(en_time * 1e12) en = 1'b1;
            end
            begin
                #(ref_first * 1e12);
                forever begin
                    ref_clock = 1'b1;
                    #(RefPeriod * 0.5e12) ref_clock = 1'b0;
                    #(RefPeriod * 0.5e12);
                end
            end
        join_none
        #(stop * 1e12);
        if (edge_file != 0)
            $fclose(edge_file);
        $finish;
    end

    // edges of the pfd's inputs and of start
    always @(posedge ref_clock)
        if (edge_file != 0 && en)
            $fwrite(edge_file, "ref %.15e\n", $realtime * 1e-12);

    always @(posedge fb)
        if (edge_file != 0)
            $fwrite(edge_file, "fb %.15e\n", $realtime * 1e-12);

    always @(posedge start)
        if (edge_file != 0)
            $fwrite(edge_file, "start %.15e\n", $realtime * 1e-12);

endmodule
