// Azolock phase-domain model

`timescale 1ns / 1fs

module azolock_model (
    input  logic ref_clk,
    input  logic rst,
    input  logic force_hi,
    input  logic force_lo,
    output logic ph0,
    output logic fb_clk
);

    localparam int TABLE_SIZE = 4096;
    localparam real STEP_NS = 0.005;

    // block parameters, from the characterisation at the corner
    real icp_up;        // A, differential, up alone
    real icp_dn;        // A, differential, dn alone
    real reset_ns;      // PFD minimum pulse
    real divider_ns;    // ph0 edge to fb edge
    real r_zero;        // ohm, both halves in series
    real c_series;      // F, floating capacitor
    real c_shunt;       // F, each side to ground
    real pctl_ns;       // pole of pctl
    real vdd;

    // start state, from the transistor run when it has one
    real start_vd;
    real start_phase;   // cycles of ph0 since its last rising edge
    real start_mhz;

    // tables of rising keys: frequency against fp minus fn, and the oscillator's wake-up from pd release as a share
    // of its settled frequency (settled throughout without a wake-up table)
    localparam int TUNING = 0;
    localparam int WAKE = 1;
    real table_key [2][TABLE_SIZE];
    real table_value [2][TABLE_SIZE];
    int table_points [2];
    real release_ns;

    task automatic read_table(input int which, input string name);
        int file, got;
        real key, value;
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("model: cannot open %0s", name);
            $fatal(1);
        end
        table_points[which] = 0;
        while (!$feof(file)) begin
            got = $fscanf(file, "%f %f\n", key, value);
            if (got != 2 || table_points[which] >= TABLE_SIZE) begin
                $display("model: unreadable line %0d of %0s", table_points[which] + 1, name);
                $fatal(1);
            end
            if (table_points[which] > 0 && key <= table_key[which][table_points[which] - 1]) begin
                $display("model: the first column of %0s must rise", name);
                $fatal(1);
            end
            table_key[which][table_points[which]] = key;
            table_value[which][table_points[which]] = value;
            table_points[which]++;
        end
        $fclose(file);
        if (table_points[which] < 2) begin
            $display("model: %0s has fewer than two points", name);
            $fatal(1);
        end
    endtask

    // interpolate a table, held at its ends
    function automatic real lookup(input int which, input real key);
        int low, high, middle;
        low = 0;
        high = table_points[which] - 1;
        if (key <= table_key[which][low]) return table_value[which][low];
        if (key >= table_key[which][high]) return table_value[which][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_key[which][middle] <= key) low = middle;
            else high = middle;
        end
        return table_value[which][low] + (table_value[which][high] - table_value[which][low])
            * (key - table_key[which][low]) / (table_key[which][high] - table_key[which][low]);
    endfunction

    // read the parameters and the tables
    initial begin
        string table_file;
        if (!$value$plusargs("icp_up=%f", icp_up) || !$value$plusargs("icp_dn=%f", icp_dn)
            || !$value$plusargs("reset_ns=%f", reset_ns) || !$value$plusargs("divider_ns=%f", divider_ns)
            || !$value$plusargs("r_zero=%f", r_zero) || !$value$plusargs("c_series=%f", c_series)
            || !$value$plusargs("c_shunt=%f", c_shunt) || !$value$plusargs("pctl_ns=%f", pctl_ns)
            || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("start_vd=%f", start_vd)
            || !$value$plusargs("start_phase=%f", start_phase) || !$value$plusargs("start_mhz=%f", start_mhz)
            || !$value$plusargs("table=%s", table_file)) begin
            $display("model: a parameter is missing");
            $fatal(1);
        end
        read_table(TUNING, table_file);
        table_points[WAKE] = 0;
        if ($value$plusargs("wake=%s", table_file)) begin
            if (!$value$plusargs("release_ns=%f", release_ns)) begin
                $display("model: a wake-up table needs release_ns");
                $fatal(1);
            end
            read_table(WAKE, table_file);
        end
    end

    // phase detector with its reset pulse
    logic up, dn;
    always @(posedge ref_clk or posedge rst)
        if (rst) up <= 1'b0;
        else up <= 1'b1;

    always @(posedge fb_clk or posedge rst)
        if (rst) dn <= 1'b0;
        else dn <= 1'b1;

    always @(posedge up or posedge dn)
        if (up && dn) begin
            #(reset_ns);
            up <= 1'b0;
            dn <= 1'b0;
        end

    // filter half circuit: the shunt capacitor at fp, the zero resistor and twice the series capacitor to the
    // virtual ground; vd is twice the shunt voltage
    real shunt_v, series_v, last_update;
    real pump_a;

    function automatic real forced_vd();
        if (force_hi) return vdd;
        if (force_lo) return -vdd;
        return 0.0;
    endfunction

    // exact update under a constant pump current since the last event
    task automatic update_filter();
        real span, c1, c2, r, tau, charge, difference, settled;
        span = ($realtime - last_update) * 1e-9;
        last_update = $realtime;
        if (force_hi || force_lo) begin
            shunt_v = forced_vd() / 2;
            series_v = shunt_v;
            return;
        end
        if (span <= 0) return;
        c1 = 2 * c_series;
        c2 = c_shunt;
        r = r_zero / 2;
        tau = r * c1 * c2 / (c1 + c2);
        charge = c2 * shunt_v + c1 * series_v + pump_a * span;
        settled = pump_a * r * c1 / (c1 + c2);
        difference = settled + (shunt_v - series_v - settled) * $exp(-span / tau);
        shunt_v = (charge + c1 * difference) / (c1 + c2);
        series_v = (charge - c2 * difference) / (c1 + c2);
    endtask

    // pump current follows up and dn; the common mode is held by the CMFB at vcm, so only vd is kept
    always @(up or dn or force_hi or force_lo) begin
        update_filter();
        pump_a = (up ? icp_up : 0.0) - (dn ? icp_dn : 0.0);
    end

    // ring phase, with the pole of pctl on the frequency
    real ring_mhz, phase, edge_ns, target, last_phase;
    initial begin
        fb_clk = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        pump_a = 0.0;
        last_update = 0.0;
        #0;
        shunt_v = start_vd / 2;
        series_v = start_vd / 2;
        ring_mhz = start_mhz;
        phase = start_phase;
        ph0 = phase < 0.5;
        forever begin
            #(STEP_NS);
            update_filter();
            target = lookup(TUNING, 2 * shunt_v);
            if (table_points[WAKE] > 0)
                target = target * lookup(WAKE, $realtime - release_ns);
            last_phase = phase;
            ring_mhz = target + (ring_mhz - target) * $exp(-STEP_NS / pctl_ns);
            phase = phase + ring_mhz * 1e-3 * STEP_NS;
            // edges land one step late, so that each can be placed inside the step that crossed it
            if (phase >= 0.5 && last_phase < 0.5)
                ph0 <= #(STEP_NS - (phase - 0.5) / (ring_mhz * 1e-3)) 1'b0;
            if (phase >= 1.0) begin
                phase = phase - 1.0;
                edge_ns = phase / (ring_mhz * 1e-3);
                ph0 <= #(STEP_NS - edge_ns) 1'b1;
                ph0_rise(STEP_NS - edge_ns);
            end
        end
    end

    // divider: whole ring cycles counted from the end of reset, fb rising on the fourth, then every eighth
    int count;
    initial count = 0;
    task automatic ph0_rise(input real delay_ns);
        if (rst) begin
            count = 0;
            return;
        end
        count = count + 1;
        if (count == 4)
            fb_clk <= #(divider_ns + delay_ns) 1'b1;
        else if (count == 8) begin
            fb_clk <= #(divider_ns + delay_ns) 1'b0;
            count = 0;
        end
    endtask

endmodule
