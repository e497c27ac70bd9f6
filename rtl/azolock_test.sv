// Azolock production test controller

module azolock_test (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst,
    input  logic        test_en,
    input  logic        test_hi,
    output logic        force_hi,
    output logic        force_lo,
    output logic [10:0] code,
    output logic        code_valid
);

    localparam logic [9:0] SETTLE_LAST = 10'd31;
    localparam logic [9:0] WINDOW_LAST = 10'd511;

    typedef enum logic [1:0] {SETTLE, COUNT, DRAIN, DONE} state_t;

    // release the reset in each clock's own domain
    logic ref_rst_meta, ref_rst;
    always_ff @(posedge ref_clk or posedge rst)
        if (rst) {ref_rst, ref_rst_meta} <= 2'b11;
        else     {ref_rst, ref_rst_meta} <= {ref_rst_meta, 1'b0};

    logic fb_rst_meta, fb_rst;
    always_ff @(posedge fb_clk or posedge rst)
        if (rst) {fb_rst, fb_rst_meta} <= 2'b11;
        else     {fb_rst, fb_rst_meta} <= {fb_rst_meta, 1'b0};

    // synchronise the tester's mode pins to ref
    logic [1:0] mode_meta, mode, mode_last;
    always_ff @(posedge ref_clk or posedge ref_rst)
        if (ref_rst) begin
            mode_meta <= 2'b00;
            mode      <= 2'b00;
            mode_last <= 2'b00;
        end else begin
            mode_meta <= {test_en, test_hi};
            mode      <= mode_meta;
            mode_last <= mode;
        end

    logic mode_changed;
    assign mode_changed = mode != mode_last;

    // drive the filter's force switches once the mode has held for a cycle, because the two pins are synchronised
    // apart and can show a passing mix for one cycle
    always_ff @(posedge ref_clk or posedge ref_rst)
        if (ref_rst) begin
            force_hi <= 1'b0;
            force_lo <= 1'b0;
        end else if (!mode_changed) begin
            force_hi <= mode[1] & mode[0];
            force_lo <= mode[1] & ~mode[0];
        end

    // window enable, sent to fb and acknowledged back
    logic window, ack_meta, ack, acknowledged;
    logic enable_meta, enable_fb, enable_last;
    logic [9:0] cycles;
    state_t state;

    always_ff @(posedge ref_clk or posedge ref_rst)
        if (ref_rst) {ack, ack_meta} <= 2'b00;
        else         {ack, ack_meta} <= {ack_meta, enable_fb};

    // sequence settle, count, drain and capture on ref
    logic [10:0] count;
    always_ff @(posedge ref_clk or posedge ref_rst)
        if (ref_rst) begin
            state        <= SETTLE;
            cycles       <= '0;
            window       <= 1'b0;
            acknowledged <= 1'b0;
            code         <= '0;
            code_valid   <= 1'b0;
        end else if (mode_changed) begin
            state        <= SETTLE;
            cycles       <= '0;
            window       <= 1'b0;
            acknowledged <= 1'b0;
            code_valid   <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    // a new window starts only once fb has seen the last one close
                    if (cycles >= SETTLE_LAST && !ack) begin
                        state        <= COUNT;
                        cycles       <= '0;
                        window       <= 1'b1;
                        acknowledged <= 1'b0;
                    end else if (cycles < SETTLE_LAST) begin
                        cycles <= cycles + 1'b1;
                    end
                COUNT: begin
                    if (ack)
                        acknowledged <= 1'b1;
                    if (cycles == WINDOW_LAST) begin
                        state  <= DRAIN;
                        window <= 1'b0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end
                DRAIN:
                    // the count is still while ack is low, so it crosses as a settled bus; a window that fb never
                    // acknowledged counted nothing, and its stale count is not given out
                    if (!ack && acknowledged) begin
                        state      <= DONE;
                        code       <= count;
                        code_valid <= 1'b1;
                    end
                default: ;
            endcase
        end

    // count divider cycles while the window is open
    always_ff @(posedge fb_clk or posedge fb_rst)
        if (fb_rst) begin
            enable_meta <= 1'b0;
            enable_fb   <= 1'b0;
            enable_last <= 1'b0;
            count       <= '0;
        end else begin
            enable_meta <= window;
            enable_fb   <= enable_meta;
            enable_last <= enable_fb;
            if (enable_fb && !enable_last)
                count <= 11'd1;
            else if (enable_fb && count != 11'h7ff)
                count <= count + 1'b1;
        end

endmodule
