// Test code at a forced end

`timescale 1ns / 1fs

module testcode_tb;

    localparam int CODE_LIMIT = 1000;

    logic ref_clk = 1'b0;
    logic rst = 1'b1;
    logic test_en = 1'b1;
    logic test_hi;
    wire force_hi, force_lo, code_valid, ph0, fb_clk;
    wire [10:0] code;
    string forced_end;
    int ph0_edges = 0;
    real first_edge, last_edge;

    azolock_test controller (.*);
    azolock_model model (.*);

    always #5 ref_clk = ~ref_clk;

    // count ph0 over the controller's window
    always @(posedge controller.window) ph0_edges = 0;

    always @(posedge ph0)
        if (controller.window) begin
            if (ph0_edges == 0) first_edge = $realtime;
            last_edge = $realtime;
            ph0_edges++;
        end

    initial begin
        if (!$value$plusargs("end=%s", forced_end) || !(forced_end == "high" || forced_end == "low"))
            $fatal(1, "testcode_tb: give +end=high or +end=low");
        test_hi = forced_end == "high";

        repeat (20) @(posedge ref_clk);
        #2 rst = 1'b0;

        for (int cycle = 0; cycle < CODE_LIMIT && code_valid !== 1'b1; cycle++) @(posedge ref_clk);
        if (code_valid !== 1'b1) $fatal(1, "testcode_tb: code_valid did not rise within %0d cycles", CODE_LIMIT);
        if (ph0_edges < 2) $fatal(1, "testcode_tb: ph0 did not run in the window");

        $display("code = %0d", code);
        $display("window_mhz = %.6f", (ph0_edges - 1) * 1e3 / (last_edge - first_edge));
        $finish;
    end

endmodule
