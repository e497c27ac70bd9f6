// Test controller bench

`timescale 1ns / 1fs

module logic_tb;

    localparam real REF_MHZ = 100.0;
    localparam int DIVIDE = 8;
    localparam int PIN_SYNC = 3;
    localparam int RESET_SYNC = 5;
    localparam int SETTLE_CYCLES = 32;
    localparam int WINDOW_CYCLES = 512;
    localparam int HOLD_CYCLES = 64;
    localparam int CODE_TOP = 2047;
    localparam int TABLE_SIZE = 1024;
    localparam int WATCHDOG_CYCLES = 4000;

    logic ref_clk = 1'b0;
    logic rst = 1'b1;
    logic test_en = 1'b0;
    logic test_hi = 1'b0;
    wire force_hi, force_lo, code_valid, ph0, fb_clk;
    wire [10:0] code;

    azolock_test controller (.*);
    azolock_model model (.*);

    int checks = 0;
    int failures = 0;
    int seed = 1907;
    string part;
    real vdd;
    real table_vd [TABLE_SIZE];
    real table_mhz [TABLE_SIZE];
    int table_points = 0;

    always #(500.0 / REF_MHZ) ref_clk = ~ref_clk;

    // count one check
    task automatic judge(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) failures++;
        $display("logic_tb: %s %s: %s", passed ? "pass" : "FAIL", name, detail);
    endtask

    // read the model's tuning table
    task automatic read_table();
        string path;
        int file, got;
        real vd_point, mhz_point;
        if (!$value$plusargs("table=%s", path) || !$value$plusargs("vdd=%f", vdd))
            $fatal(1, "logic_tb: +table= and +vdd= are needed");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic_tb: cannot open %0s", path);
        while (!$feof(file)) begin
            got = $fscanf(file, "%f %f\n", vd_point, mhz_point);
            if (got != 2 || table_points == TABLE_SIZE)
                $fatal(1, "logic_tb: unreadable line %0d of %0s", table_points + 1, path);
            table_vd[table_points] = vd_point;
            table_mhz[table_points] = mhz_point;
            table_points++;
        end
        $fclose(file);
        if (table_points < 2) $fatal(1, "logic_tb: %0s has fewer than two points", path);
    endtask

    // interpolate the table as the model does, clamped at its ends
    function automatic real tuning_mhz(input real vd);
        if (vd <= table_vd[0]) return table_mhz[0];
        for (int point = 1; point < table_points; point++)
            if (vd <= table_vd[point])
                return table_mhz[point - 1] + (table_mhz[point] - table_mhz[point - 1])
                    * (vd - table_vd[point - 1]) / (table_vd[point] - table_vd[point - 1]);
        return table_mhz[table_points - 1];
    endfunction

    // drain allowance: three divider cycles back to ref plus four reference cycles
    function automatic int drain_cycles(input real ring_mhz);
        return 4 + $rtoi($ceil(3.0 * DIVIDE * REF_MHZ / ring_mhz));
    endfunction

    // count reference edges since the last pin change or reset release
    int edges = 0;
    int sync_edges = RESET_SYNC;
    always @(posedge ref_clk) edges++;

    // watch the force outputs against the pins between edges
    // They follow one edge after the code_valid clear, because the controller waits for the mode to hold a cycle.
    int mode_cycles = 0, force_wrong = 0, force_both = 0, force_switches = 0;
    logic [1:0] last_force = 2'b00;
    always @(negedge ref_clk) begin
        mode_cycles++;
        if (force_hi === 1'b1 && force_lo === 1'b1) force_both++;
        if ({force_hi, force_lo} !== last_force) force_switches++;
        last_force = {force_hi, force_lo};
        if (rst) begin
            if (force_hi !== 1'b0 || force_lo !== 1'b0) force_wrong++;
        end else if (edges > sync_edges
                     && {force_hi, force_lo} !== {test_en & test_hi, test_en & ~test_hi}) begin
            force_wrong++;
        end
    end

    task automatic close_mode();
        judge($sformatf("%0s test_en=%b test_hi=%b", rst ? "reset" : "mode", test_en, test_hi),
              force_wrong == 0 && force_both == 0 && force_switches <= 1,
              $sformatf("force_hi/force_lo wrong on %0d and both high on %0d of %0d cycles, switched %0d times",
                        force_wrong, force_both, mode_cycles, force_switches));
        mode_cycles = 0;
        force_wrong = 0;
        force_both = 0;
        force_switches = 0;
    endtask

    // watch the code while code_valid is high
    logic [10:0] held_code;
    int held_cycles = 0, code_moves = 0;
    always @(negedge ref_clk)
        if (code_valid === 1'b1) begin
            if (held_cycles > 0 && code !== held_code) code_moves++;
            held_code = code;
            held_cycles++;
        end

    task automatic close_hold();
        if (held_cycles == 0) return;
        judge("code held", code_moves == 0,
              $sformatf("code_valid high for %0d cycles, code changed %0d times", held_cycles, code_moves));
        held_cycles = 0;
        code_moves = 0;
    endtask

    always @(negedge code_valid) close_hold();

    // change the pins at a seeded point inside a reference period
    task automatic change_pins(input logic enable, input logic high);
        @(posedge ref_clk);
        #((100 + $unsigned($random(seed)) % 9800) / 1000.0);
        close_mode();
        {test_en, test_hi} = {enable, high};
        edges = 0;
        sync_edges = PIN_SYNC;
        $display("logic_tb: test_en=%b test_hi=%b at %0.3f ns", enable, high, $realtime);
    endtask

    // change test_en late in one reference period and test_hi early in the next, so the two land on different edges
    task automatic change_pins_apart(input logic enable, input logic high);
        @(posedge ref_clk);
        #((5000 + $unsigned($random(seed)) % 4900) / 1000.0);
        close_mode();
        test_en = enable;
        edges = 0;
        sync_edges = PIN_SYNC;
        $display("logic_tb: test_en=%b at %0.3f ns", enable, $realtime);
        @(posedge ref_clk);
        #((100 + $unsigned($random(seed)) % 4900) / 1000.0);
        test_hi = high;
        edges = 0;
        sync_edges = PIN_SYNC;
        $display("logic_tb: test_hi=%b at %0.3f ns", high, $realtime);
    endtask

    task automatic release_reset();
        @(posedge ref_clk);
        #((100 + $unsigned($random(seed)) % 9800) / 1000.0);
        close_mode();
        rst = 1'b0;
        edges = 0;
        sync_edges = RESET_SYNC;
        $display("logic_tb: rst released at %0.3f ns", $realtime);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    // check that code_valid has dropped once the pins are through the synchroniser
    task automatic expect_clear(input string event_name, input int latency);
        while (edges < latency) @(posedge ref_clk);
        @(negedge ref_clk);
        judge(event_name, code_valid === 1'b0,
              $sformatf("code_valid %b at %0d reference edges after it", code_valid, latency));
    endtask

    // follow one measurement from the last event to code_valid and judge its code
    task automatic follow(input string event_name, input int latency, input real ring_mhz);
        int first, last, rise;
        real expected;
        first = SETTLE_CYCLES + WINDOW_CYCLES;
        last = latency + SETTLE_CYCLES + WINDOW_CYCLES + drain_cycles(ring_mhz);
        expect_clear(event_name, latency);
        while (code_valid !== 1'b1 && edges < last + 16) @(negedge ref_clk);
        rise = edges;
        if (code_valid !== 1'b1) begin
            judge(event_name, 1'b0, $sformatf("code_valid still low %0d cycles after it", rise));
            return;
        end
        judge(event_name, rise >= first, $sformatf("code_valid high at cycle %0d (not before %0d)", rise, first));
        judge(event_name, rise <= last, $sformatf("code_valid high at cycle %0d (by %0d)", rise, last));

        expected = ring_mhz / DIVIDE * WINDOW_CYCLES / REF_MHZ;
        if (expected >= CODE_TOP + 1)
            judge(event_name, code == CODE_TOP,
                  $sformatf("code %0d at %0.1f MHz (count %0.1f, saturated at %0d)", code, ring_mhz, expected, CODE_TOP));
        else
            judge(event_name, code >= expected - 1.0 && code <= expected + 1.0,
                  $sformatf("code %0d at %0.1f MHz (expected %0.2f within 1)", code, ring_mhz, expected));
    endtask

    task automatic finish_part();
        close_mode();
        close_hold();
        $display("checks = %0d", checks);
        $display("failed_checks = %0d", failures);
        $finish;
    endtask

    // stop a hung part
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge ref_clk);
        judge("watchdog", 1'b0, $sformatf("part %0s still running after %0d cycles", part, WATCHDOG_CYCLES));
        finish_part();
    end

    initial begin
        real locked_mhz, high_mhz, low_mhz;
        read_table();
        locked_mhz = REF_MHZ * DIVIDE;
        high_mhz = tuning_mhz(vdd);
        low_mhz = tuning_mhz(-vdd);
        if (!$value$plusargs("part=%s", part)) part = "";
        $display("logic_tb: part %0s, ring at %0.1f MHz forced high and %0.1f MHz forced low", part, high_mhz,
                 low_mhz);
        repeat (20) @(posedge ref_clk);

        if (part == "normal") begin
            // locked loop: reset release, then a restart in the middle of a window
            release_reset();
            follow("rst released", RESET_SYNC, locked_mhz);
            wait_edges(HOLD_CYCLES);

            change_pins(1'b0, 1'b1);
            expect_clear("test_hi rose", PIN_SYNC);
            wait_edges(SETTLE_CYCLES + WINDOW_CYCLES / 2);
            judge("test_hi rose", code_valid === 1'b0,
                  $sformatf("code_valid %b in the middle of the window", code_valid));

            change_pins(1'b0, 1'b0);
            follow("test_hi fell in the window", PIN_SYNC, locked_mhz);
            wait_edges(HOLD_CYCLES);

        end else if (part == "forced") begin
            // both forced ends, the first entered in the middle of the window after reset
            release_reset();
            wait_edges(100);
            change_pins_apart(1'b1, 1'b1);
            follow("forced high in the window", PIN_SYNC, high_mhz);
            wait_edges(HOLD_CYCLES);

            change_pins(1'b1, 1'b0);
            follow("forced low", PIN_SYNC, low_mhz);
            wait_edges(HOLD_CYCLES);

        end else if (part == "saturation") begin
            // forced high through reset, with a table whose top overflows the code
            if (high_mhz / DIVIDE * WINDOW_CYCLES / REF_MHZ < CODE_TOP + 1)
                $fatal(1, "logic_tb: the table's top of %0.1f MHz does not overflow the code", high_mhz);
            test_en = 1'b1;
            test_hi = 1'b1;
            release_reset();
            follow("rst released forced high", RESET_SYNC, high_mhz);
            wait_edges(HOLD_CYCLES);

        end else begin
            $fatal(1, "logic_tb: give +part=normal, +part=forced or +part=saturation");
        end

        finish_part();
    end

endmodule
