// =============================================================================
// sarbench.sv : self-checking testbench of trim_sar, behavioural comparator
// =============================================================================
`timescale 1ns / 1ps

module sarbench;

    // ------------------------------------------------------------------ setup
    // Noise and step come from plusargs, in uV at the comparator input, so the
    // figures of the latest .noise and trimrange runs can be given to it.
    int unsigned seed       = 1;
    int          sigma_uv   = 115;     // white noise, rms
    int          flicker_uv = 27;      // correlated part, rms
    int          tau_clk    = 7;       // correlation time of that part, clocks
    int          lsb_uv     = 2520;    // DAC step at the trip point
    int          searches   = 1000;
    int          range_uv   = 24000;   // offsets drawn from +/- range_uv

    localparam real CLK_NS = 10000.0;  // 100 kHz sampling clock

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       settle_bias;
    logic       settle_cf;
    logic       settle_cc;

    trim_sar dut (.clk, .rst_n, .start, .cmp, .trim, .cal, .done,
                  .settle_bias, .settle_cf, .settle_cc);

    always #(CLK_NS / 2.0) clk = ~clk;

    int edge_count = 0;
    always @(posedge clk) edge_count++;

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
    // period stands for the sample that the synchroniser takes. It reads the
    // wrong way while the bias switches are closed, so a sample taken before
    // the bias release spoils the residual.
    always @(negedge clk) begin
        if (noisy) begin
            flicker_state_uv = flicker_decay * flicker_state_uv
                + $sqrt(1.0 - flicker_decay * flicker_decay) * real'(flicker_uv) * gauss();
            noise_uv = real'(sigma_uv) * gauss() + flicker_state_uv;
        end else begin
            noise_uv = 0.0;
        end
        cmp = ((noise_uv - trip_uv(trim, cal)) > 0.0) ^ (settle_bias !== 1'b0);
    end

    // ------------------------------------------------------------------ checks
    int failures = 0;
    int clocks_per_search = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL: %s (offset %0.1f uV, trim %0d, cal %b, done %b, settle %b%b%b)",
                 what, offset_uv, trim, cal, done, settle_bias, settle_cf, settle_cc);
    endtask

    task automatic check_reset_values(input string where);
        if (trim !== 5'd16 || cal !== 1'b1 || done !== 1'b0
            || settle_bias !== 1'b1 || settle_cf !== 1'b1 || settle_cc !== 1'b1)
            fail({"reset values ", where});
    endtask

    // ------------------------------------------------------------------ expected sequence
    // Phase lengths are read from the instance, so the bench follows the RTL.
    int samples;
    int settle;
    int bias_clocks;
    int release_clocks;
    int cc_clocks;
    int slots;

    // Edges are counted by edge_count. Start is first sampled at edge S, and
    // the two-flop synchroniser hands it to the search at edge S + 2.
    int edge_synced;
    int edge_bias;
    int edge_search;
    int edge_cal;
    int edge_cf;
    int edge_done;

    logic [4:0] last_trim;
    int         first_change;
    int         bias_fall;

    task automatic expect_sequence(input int first_sampling_edge);
        edge_synced  = first_sampling_edge + 2;
        edge_bias    = edge_synced + bias_clocks;
        edge_search  = edge_bias + settle;
        edge_cf      = edge_search + 5 * slots;
        edge_cal     = edge_cf + cc_clocks;
        edge_done    = edge_cal + release_clocks;
        last_trim    = trim;
        first_change = -1;
        bias_fall    = -1;
    endtask

    function automatic bit decision_edge(input int n);
        return n > edge_search && n <= edge_cf && (n - edge_search) % slots == 0;
    endfunction

    // Called just after every rising edge of a sequence. Each output has one
    // edge at which it may change, so a late, early or repeated change fails.
    task automatic check_sequence();
        int n;
        n = edge_count;
        if ((^{trim, cal, done, settle_bias, settle_cf, settle_cc}) === 1'bx)
            fail($sformatf("unknown output at clock %0d", n - edge_synced));
        if (settle_bias !== (n < edge_bias))
            fail($sformatf("settle_bias %b at clock %0d, release due at %0d",
                           settle_bias, n - edge_synced, bias_clocks));
        if (cal !== (n < edge_cal))
            fail($sformatf("cal %b at clock %0d, due low after bit 0 at %0d",
                           cal, n - edge_synced, edge_cal - edge_synced));
        if (settle_cf !== (n < edge_cf))
            fail($sformatf("settle_cf %b at clock %0d, due low at %0d",
                           settle_cf, n - edge_synced, edge_cf - edge_synced));
        if (settle_cc !== (n < edge_cal))
            fail($sformatf("settle_cc %b at clock %0d, due low at %0d",
                           settle_cc, n - edge_synced, edge_cal - edge_synced));
        if (done !== (n >= edge_done))
            fail($sformatf("done %b at clock %0d, due high at %0d",
                           done, n - edge_synced, edge_done - edge_synced));
        if (settle_bias === 1'b0 && bias_fall < 0)
            bias_fall = n;
        if (trim !== last_trim) begin
            if (!decision_edge(n))
                fail($sformatf("trim changed at clock %0d, between decisions", n - edge_synced));
            if (first_change < 0)
                first_change = n;
            last_trim = trim;
        end
    endtask

    // Run up to and including a given edge, checking after each.
    task automatic run_to(input int last_edge);
        while (edge_count < last_edge) begin
            @(posedge clk);
            #1 check_sequence();
            if (edge_count == edge_synced + 1)
                start = 1'b0;
        end
    endtask

    task automatic launch();
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(posedge clk);
        #1 check_reset_values("after reset");
        rst_n = 1'b1;
        @(posedge clk);
        #1 start = 1'b1;
        expect_sequence(edge_count + 1);
    endtask

    // One search from reset; returns the trip at cal low, in uV.
    task automatic search(output real residual_uv, output int clocks);
        int started;
        launch();
        started = edge_count;
        run_to(edge_done);
        clocks = edge_count - started;
        if (done !== 1'b1)
            fail("search did not end");
        // bit 4 takes its first sample slots - 1 edges before its decision
        if (first_change < 0)
            fail("trim never changed");
        else if (bias_fall < 0 || bias_fall >= first_change - slots + 1)
            fail("bias released after the first sample of bit 4");
        residual_uv = trip_uv(trim, 1'b0);
    endtask

    // Reset a quarter clock after a given edge of the sequence.
    task automatic interrupted_search(input string phase, input int from_start);
        launch();
        run_to(edge_synced + from_start);
        #(CLK_NS / 4.0) rst_n = 1'b0;
        #1 check_reset_values({"in mid-search, ", phase});
        start = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_reset_values({"held in reset, ", phase});
    endtask

    // ------------------------------------------------------------------ run
    real residual_uv;
    real worst_uv = 0.0;
    int  clocks;
    int  above = 0;
    int  code_held;
    int  cf_clock;

    initial begin

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sigma_uv=%d", sigma_uv));
        void'($value$plusargs("flicker_uv=%d", flicker_uv));
        void'($value$plusargs("tau_clk=%d", tau_clk));
        void'($value$plusargs("lsb_uv=%d", lsb_uv));
        void'($value$plusargs("searches=%d", searches));
        void'($value$plusargs("range_uv=%d", range_uv));
        flicker_decay = $exp(-1.0 / real'(tau_clk));

        samples        = dut.SAMPLES;
        settle         = dut.SETTLE;
        bias_clocks    = dut.BIAS_CLOCKS;
        release_clocks = dut.RELEASE_CLOCKS;
        cc_clocks      = dut.CC_CLOCKS;
        slots          = samples + 2;

        // noiseless sweep: every offset in range ends within half a step
        noisy = 1'b0;
        for (int step = -range_uv; step <= range_uv; step += 250) begin
            offset_uv = real'(step);
            search(residual_uv, clocks);
            clocks_per_search = clocks;
            if ($abs(residual_uv) > real'(lsb_uv) / 2.0 + 1.0)
                fail("noiseless residual above half a step");
        end

        // code and settle outputs held after done, start ignored until reset
        offset_uv = 7300.0;
        search(residual_uv, clocks);
        code_held = trim;
        start = 1'b1;
        run_to(edge_count + 20);
        start = 1'b0;
        run_to(edge_count + 20);
        if (trim !== code_held)
            fail("code not held after done");

        // reset in every phase of the sequence, each followed by a full search
        offset_uv = -11700.0;
        cf_clock = bias_clocks + settle + 5 * slots;
        interrupted_search("waiting for the bias release", bias_clocks / 2);
        interrupted_search("settling", bias_clocks + 1);
        interrupted_search("during bit 2", bias_clocks + settle + 2 * slots + 5);
        interrupted_search("between the Cf release and cal low", cf_clock + 1);
        interrupted_search("before done", cf_clock + cc_clocks + release_clocks - 1);
        interrupted_search("after done", cf_clock + cc_clocks + release_clocks + 3);
        search(residual_uv, clocks);
        if ($abs(residual_uv) > real'(lsb_uv) / 2.0 + 1.0)
            fail("residual after mid-search reset");

        // noisy searches, offsets uniform over the range
        noisy = 1'b1;
        for (int n = 0; n < searches; n++) begin
            offset_uv = real'($dist_uniform(seed, -range_uv, range_uv));
            search(residual_uv, clocks);
            if ($abs(residual_uv) > 1500.0) above++;
            if ($abs(residual_uv) > worst_uv) worst_uv = $abs(residual_uv);
        end

        $display("searches = %0d", searches);
        $display("samples = %0d", samples);
        $display("clocks_per_search = %0d", clocks_per_search);
        $display("sigma_uv = %0d", sigma_uv);
        $display("flicker_uv = %0d", flicker_uv);
        $display("tau_clk = %0d", tau_clk);
        $display("lsb_uv = %0d", lsb_uv);
        $display("worst_residual_mv = %0.3f", worst_uv / 1000.0);
        $display("above_1p5mv_pct = %0.2f", 100.0 * real'(above) / real'(searches));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
