// Azolock model run

`timescale 1ns / 1fs

module model_tb;

    logic ref_clk, rst, force_hi, force_lo;
    wire ph0, fb_clk;
    real ref_first_ns, rst_ns, stop_ns;
    string edge_file;
    int edges;

    azolock_model loop_model (.ref_clk, .rst, .force_hi, .force_lo, .ph0, .fb_clk);

    // read the run's timing
    initial begin
        if (!$value$plusargs("ref_first_ns=%f", ref_first_ns) || !$value$plusargs("rst_ns=%f", rst_ns)
            || !$value$plusargs("stop_ns=%f", stop_ns) || !$value$plusargs("edges=%s", edge_file)) begin
            $display("model_tb: a timing parameter is missing");
            $fatal(1);
        end
        edges = $fopen(edge_file, "w");
        if (edges == 0) begin
            $display("model_tb: cannot write %0s", edge_file);
            $fatal(1);
        end
    end

    // reference at 100 MHz from its first edge
    initial begin
        ref_clk = 1'b0;
        force_hi = 1'b0;
        force_lo = 1'b0;
        #0;
        #(ref_first_ns);
        forever begin
            ref_clk = 1'b1;
            #5;
            ref_clk = 1'b0;
            #5;
        end
    end

    // hold the loop open until the wake-up ends
    initial begin
        rst = 1'b1;
        #0;
        #(rst_ns);
        rst = 1'b0;
    end

    // record rising edges, then stop
    always @(posedge ph0) $fdisplay(edges, "ph0 %.6f", $realtime);
    always @(posedge ref_clk) $fdisplay(edges, "ref %.6f", $realtime);
    always @(posedge fb_clk) $fdisplay(edges, "fb %.6f", $realtime);

    initial begin
        #0;
        #(stop_ns);
        $fclose(edges);
        $display("model_tb: stopped at %.1f ns", $realtime);
        $finish;
    end

endmodule
