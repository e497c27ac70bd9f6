// Test controller reset test

`timescale 1ns / 1fs

module reset_tb;

    localparam int WINDOW_LIMIT = 700;

    logic ref_clk, fb_clk, rst, test_en, test_hi;
    wire force_hi, force_lo, code_valid;
    wire [10:0] code;
    bit ref_running, fb_running;
    int seed = 4171;
    int checks = 0;
    int unknown_outputs = 0;

    azolock_test controller (.*);

    // clocks that hold their level while stopped
    initial begin
        wait (ref_running);
        ref_clk = 1'b0;
        forever #5 if (ref_running) ref_clk = ~ref_clk;
    end

    initial begin
        wait (fb_running);
        fb_clk = 1'b0;
        forever #6.1 if (fb_running) fb_clk = ~fb_clk;
    end

    // count X and Z bits on every output
    task automatic inspect(input string moment);
        logic [13:0] outputs;
        int found;
        outputs = {force_hi, force_lo, code_valid, code};
        found = 0;
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        checks++;
        unknown_outputs += found;
        $display("reset_tb: %0d unknown output bits %0s (force_hi=%b force_lo=%b code_valid=%b code=%b)", found,
                 moment, force_hi, force_lo, code_valid, code);
    endtask

    // move an input at a seeded point inside a reference period
    task automatic seeded_delay();
        #((100 + $unsigned($random(seed)) % 9800) / 1000.0);
    endtask

    task automatic random_pins();
        {test_en, test_hi} = $random(seed);
        $display("reset_tb: test_en=%b test_hi=%b", test_en, test_hi);
    endtask

    // wait for code_valid, which a window without divider edges never raises
    task automatic wait_code_valid();
        int cycle;
        for (cycle = 0; cycle < WINDOW_LIMIT && code_valid !== 1'b1; cycle++) @(posedge ref_clk);
        #1 $display("reset_tb: code_valid %0s after %0d cycles", code_valid === 1'b1 ? "high" : "not high", cycle);
    endtask

    // hold rst for 8 reference cycles (the pins drawn anew inside it where asked), release it, and inspect the
    // outputs in reset, 8 cycles after release and after the next window
    task automatic reset_cycle(input string clocks, input bit pins_in_reset);
        rst = 1'b1;
        repeat (2) @(posedge ref_clk);
        #1 inspect({"in reset, ", clocks});
        if (pins_in_reset) random_pins();
        repeat (6) @(posedge ref_clk);
        seeded_delay();
        rst = 1'b0;
        repeat (8) @(posedge ref_clk);
        #1 inspect({"8 cycles after release, ", clocks});
        wait_code_valid();
        inspect({"a window after release, ", clocks});
    endtask

    initial begin
        // start both clocks with rst and the pins unknown
        #23;
        ref_running = 1'b1;
        fb_running = 1'b1;
        repeat (4) @(posedge ref_clk);
        $display("reset_tb: before reset force_hi=%b force_lo=%b code_valid=%b code=%b", force_hi, force_lo,
                 code_valid, code);

        // reset with both clocks running
        seeded_delay();
        reset_cycle("both clocks running", 1'b1);

        // reset with fb_clk stopped high
        @(posedge fb_clk);
        fb_running = 1'b0;
        random_pins();
        @(posedge ref_clk);
        seeded_delay();
        reset_cycle("fb_clk stopped", 1'b0);

        // restart fb_clk and measure again
        fb_running = 1'b1;
        @(posedge ref_clk);
        seeded_delay();
        test_hi = ~test_hi;
        repeat (8) @(posedge ref_clk);
        wait_code_valid();
        inspect("after a window with fb_clk running again");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
