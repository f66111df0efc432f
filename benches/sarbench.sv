// =============================================================================
// sarbench.sv : self-checking testbench of trim_sar, behavioural comparator
// =============================================================================
`timescale 1ns / 1ps

module sarbench;

    // ------------------------------------------------------------------ setup
    // Noise and step come from plusargs, in uV at the comparator input, so the
    // figures of the latest .noise and trimrange runs can be given to it.
    int unsigned seed      = 1;
    int          sigma_uv  = 1300;     // white noise, rms
    int          flicker_uv = 0;       // correlated part, rms
    int          tau_clk   = 50;       // correlation time of that part, clocks
    int          lsb_uv    = 2000;     // DAC step at the trip point
    int          searches  = 1000;
    int          range_uv  = 24000;    // offsets drawn from +/- range_uv

    localparam real CLK_NS = 10000.0;  // 100 kHz sampling clock

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       cal;
    logic       done;

    trim_sar dut (.clk, .rst_n, .start, .cmp, .trim, .cal, .done);

    always #(CLK_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------ comparator
    // Trip point above the shorted baseline. The rounding cell lowers it by
    // half a step while cal is high.
    real offset_uv;
    real noise_uv;
    real flicker_state_uv = 0.0;
    real flicker_decay;
    bit  noisy = 1'b0;

    function automatic real trip_uv(input logic [4:0] code, input logic cal_now);
        return offset_uv + (real'(code) - 16.0) * real'(lsb_uv)
               - (cal_now ? real'(lsb_uv) / 2.0 : 0.0);
    endfunction

    function automatic real gauss();
        return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // The comparator settles within a clock, so one draw of noise a clock
    // period stands for the sample that the synchroniser takes.
    always @(negedge clk) begin
        if (noisy) begin
            flicker_state_uv = flicker_decay * flicker_state_uv
                + $sqrt(1.0 - flicker_decay * flicker_decay) * real'(flicker_uv) * gauss();
            noise_uv = real'(sigma_uv) * gauss() + flicker_state_uv;
        end else begin
            noise_uv = 0.0;
        end
        cmp = (noise_uv - trip_uv(trim, cal)) > 0.0;
    end

    // ------------------------------------------------------------------ checks
    int failures = 0;
    int clocks_per_search = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL: %s (offset %0.1f uV, trim %0d, cal %b, done %b)",
                 what, offset_uv, trim, cal, done);
    endtask

    task automatic check_reset_values(input string where);
        if (trim !== 5'd16 || cal !== 1'b1 || done !== 1'b0)
            fail({"reset values ", where});
    endtask

    // One search from reset; returns the trip at cal low, in uV.
    task automatic search(output real residual_uv, output int clocks);
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(posedge clk);
        #1 check_reset_values("after reset");
        rst_n = 1'b1;
        @(posedge clk);
        start = 1'b1;
        clocks = 0;
        while (done !== 1'b1 && clocks < 5000) begin
            @(posedge clk);
            clocks++;
            if (clocks == 4) start = 1'b0;
            if ((^{trim, cal, done}) === 1'bx) fail("unknown output during search");
        end
        if (done !== 1'b1) fail("search did not end");
        if (cal !== 1'b0) fail("cal still high at done");
        residual_uv = trip_uv(trim, 1'b0);
    endtask

    // ------------------------------------------------------------------ run
    real residual_uv;
    real worst_uv = 0.0;
    int  clocks;
    int  above = 0;
    int  code_held;

    initial begin

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sigma_uv=%d", sigma_uv));
        void'($value$plusargs("flicker_uv=%d", flicker_uv));
        void'($value$plusargs("tau_clk=%d", tau_clk));
        void'($value$plusargs("lsb_uv=%d", lsb_uv));
        void'($value$plusargs("searches=%d", searches));
        void'($value$plusargs("range_uv=%d", range_uv));
        flicker_decay = $exp(-1.0 / real'(tau_clk));

        // noiseless sweep: every offset in range ends within half a step
        noisy = 1'b0;
        for (int step = -range_uv; step <= range_uv; step += 250) begin
            offset_uv = real'(step);
            search(residual_uv, clocks);
            clocks_per_search = clocks;
            if ($abs(residual_uv) > real'(lsb_uv) / 2.0 + 1.0) fail("noiseless residual above half a step");
        end

        // code held after done, start ignored until reset
        offset_uv = 7300.0;
        search(residual_uv, clocks);
        code_held = trim;
        start = 1'b1;
        repeat (20) @(posedge clk);
        start = 1'b0;
        repeat (20) @(posedge clk);
        if (trim !== code_held || done !== 1'b1 || cal !== 1'b0) fail("code not held after done");

        // reset in mid-search, during bit 2, then a full search
        offset_uv = -11700.0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start = 1'b1;
        wait (dut.bit_index == 3'd2 && dut.slot == 5);
        #(CLK_NS / 4.0) rst_n = 1'b0;
        #1 check_reset_values("in mid-search");
        start = 1'b0;
        repeat (3) @(posedge clk);
        check_reset_values("held in reset");
        search(residual_uv, clocks);
        if ($abs(residual_uv) > real'(lsb_uv) / 2.0 + 1.0) fail("residual after mid-search reset");

        // noisy searches, offsets uniform over the range
        noisy = 1'b1;
        for (int n = 0; n < searches; n++) begin
            offset_uv = real'($dist_uniform(seed, -range_uv, range_uv));
            search(residual_uv, clocks);
            if ($abs(residual_uv) > 1500.0) above++;
            if ($abs(residual_uv) > worst_uv) worst_uv = $abs(residual_uv);
        end

        $display("searches = %0d", searches);
        $display("clocks_per_search = %0d", clocks_per_search);
        $display("sigma_uv = %0d", sigma_uv);
        $display("flicker_uv = %0d", flicker_uv);
        $display("lsb_uv = %0d", lsb_uv);
        $display("worst_residual_mv = %0.3f", worst_uv / 1000.0);
        $display("above_1p5mv_pct = %0.2f", 100.0 * real'(above) / real'(searches));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
