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
    logic       adapt = 1'b0;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       settle_bias;
    logic       settle_cf;
    logic       settle_cc;
    logic       track_a;
    logic       track_b;
    logic       share_a_one;
    logic       share_a_zero;
    logic       share_b_one;
    logic       share_b_zero;
    logic       copy_one;
    logic       clear_levels;

    trim_sar dut (.clk, .rst_n, .start, .cmp, .adapt, .trim, .cal, .done,
                  .settle_bias, .settle_cf, .settle_cc,
                  .track_a, .track_b, .share_a_one, .share_a_zero,
                  .share_b_one, .share_b_zero, .copy_one, .clear_levels);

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

    // After done the comparator can read a bit stream instead, one bit a
    // clock, changing at the bit boundaries.
    bit  streaming = 1'b0;
    bit  stream_bits[$];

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
        if (streaming)
            cmp = (stream_bits.size() > 0) ? stream_bits.pop_front() : 1'b0;
        else
            cmp = ((noise_uv - trip_uv(trim, cal)) > 0.0) ^ (settle_bias !== 1'b0);
    end

    // ------------------------------------------------------------------ checks
    int failures = 0;
    int adaptive_failures = 0;
    int clocks_per_search = 0;

    // Failures in adaptive mode, and any new output raised in pin-set mode,
    // are also counted in adaptive_failures.
    task automatic fail(input string what);
        failures++;
        if (adapt === 1'b1)
            adaptive_failures++;
        $display("FAIL: %s (offset %0.1f uV, trim %0d, cal %b, done %b, settle %b%b%b)",
                 what, offset_uv, trim, cal, done, settle_bias, settle_cf, settle_cc);
    endtask

    task automatic check_reset_values(input string where);
        if (trim !== 5'd16 || cal !== 1'b1 || done !== 1'b0
            || settle_bias !== 1'b1 || settle_cf !== 1'b1 || settle_cc !== 1'b1
            || sampler() !== 7'd0 || clear_levels !== adapt)
            fail({"reset values ", where});
    endtask

    function automatic logic [6:0] sampler();
        return {track_a, track_b, share_a_one, share_a_zero, share_b_one, share_b_zero, copy_one};
    endfunction

    // ------------------------------------------------------------------ switch rules
    // Checked shortly after every clock edge of the whole run. Each group
    // holds the switches on one node of the level sampler (cap a, cap b,
    // V1, V0). Within a group at most one switch may be closed, and no two
    // may move on the same edge. clear_levels ties V1 and V0, so it is in
    // both of their groups and, in adaptive mode, follows done inverted.
    // An asynchronous reset opens every switch and closes clear_levels at
    // once, so the edge rule is not applied across the fall of rst_n.
    bit         watching = 1'b0;
    logic       last_rst_n = 1'b0;
    logic [7:0] last_switches = '0;
    localparam logic [31:0] GROUPS = {8'b0001_0101, 8'b0010_1011, 8'b0100_1100, 8'b1011_0000};

    function automatic logic [7:0] switch_vector();
        // bit 7 to 0: track_a, track_b, share_a_one, share_a_zero,
        // share_b_one, share_b_zero, copy_one, clear_levels
        return {track_a, track_b, share_a_one, share_a_zero, share_b_one, share_b_zero,
                copy_one, clear_levels};
    endfunction

    function automatic int ones_in(input logic [7:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 8; i++)
            if (value[i] === 1'b1) count++;
        return count;
    endfunction

    task automatic fail_switch(input string what);
        if (adapt !== 1'b1)
            adaptive_failures++;
        fail($sformatf("%s at edge %0d, switches %b", what, edge_count, switch_vector()));
    endtask

    task automatic check_switches();
        logic [7:0] now;
        logic [7:0] moved;
        now   = switch_vector();
        moved = now ^ last_switches;
        if ((^now) === 1'bx) begin
            fail_switch("unknown sampler output");
        end else if (adapt === 1'b0) begin
            if (now !== 8'd0)
                fail_switch("sampler output high in pin-set mode");
        end else begin
            if (clear_levels !== !done)
                fail_switch("clear_levels not the inverse of done");
            if (clear_levels && now[7:1] !== 7'd0)
                fail_switch("switch closed while clear_levels is high");
            if (clear_levels && moved[0] && moved[7:1] !== 7'd0 && rst_n && last_rst_n)
                fail_switch("switch moved on the edge of clear_levels");
            for (int g = 0; g < 4; g++) begin
                if (ones_in(now & GROUPS[8*g +: 8]) > 1)
                    fail_switch($sformatf("two switches closed on node %0d", g));
                if (ones_in(moved & GROUPS[8*g +: 8]) > 1 && rst_n && last_rst_n)
                    fail_switch($sformatf("two switches of node %0d moved on one edge", g));
            end
        end
        last_switches = now;
        last_rst_n    = rst_n;
    endtask

    always @(clk) begin
        #3;
        if (watching)
            check_switches();
    end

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

    // The mode pin is changed only while reset is held.
    bit adaptive = 1'b0;

    task automatic launch();
        rst_n = 1'b0;
        start = 1'b0;
        streaming = 1'b0;
        #1 adapt = adaptive;
        repeat (2) @(posedge clk);
        #1 check_reset_values("after reset");
        watching = 1'b1;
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

    // ------------------------------------------------------------------ adaptive stream
    // Reference of the level sampler, stepped at every clock edge after the
    // done of an adaptive search. The expected outputs of the half clock
    // after each edge are compared with the instance. The re-zero starts
    // at the second rising edge after the sample of the last zero of the
    // run, and clear_levels follows done (checked by check_switches).
    int idle_bits;
    int rezero_clocks;
    int copies;
    int rezeros;

    bit         expect_track;       // the next rising edge samples a bit
    bit         sampled;            // the last rising edge sampled a bit
    bit         decided;            // its decision
    bit         first_one;          // it was the first one after a clear
    int         cap;                // cap of the next bit to be sampled, 0 is a
    int         sample_cap;
    bit         armed;
    int         zeros;
    int         rezero_start;       // rising edge of done low, -1 if none due
    logic [6:0] expected;
    logic [4:0] code_at_done;

    task automatic clear_reference();
        expect_track = 1'b0;
        sampled      = 1'b0;
        decided      = 1'b0;
        first_one    = 1'b0;
        cap          = 0;
        armed        = 1'b1;
        zeros        = 0;
        rezero_start = -1;
    endtask

    function automatic logic [6:0] sampler_word(input bit track, input int track_cap,
                                                input bit share_one, input bit share_zero,
                                                input int share_cap, input bit copy);
        logic [6:0] word;
        word = '0;
        if (track)      word[track_cap == 0 ? 6 : 5] = 1'b1;
        if (share_one)  word[share_cap == 0 ? 4 : 2] = 1'b1;
        if (share_zero) word[share_cap == 0 ? 3 : 1] = 1'b1;
        word[0] = copy;
        return word;
    endfunction

    // Expected outputs of the main sequence, with and without a re-zero.
    task automatic check_held(input int n);
        bit exp_done, exp_cal, exp_cf;
        exp_done = 1'b1;
        exp_cal  = 1'b0;
        exp_cf   = 1'b0;
        if (rezero_start >= 0 && n >= rezero_start) begin
            exp_cf   = n < rezero_start + rezero_clocks;
            exp_cal  = n < rezero_start + rezero_clocks + cc_clocks;
            exp_done = n >= rezero_start + rezero_clocks + cc_clocks + release_clocks;
        end
        if (done !== exp_done || cal !== exp_cal || settle_cf !== exp_cf || settle_cc !== exp_cal)
            fail($sformatf("re-zero sequence at edge %0d: done %b cal %b settle_cf %b settle_cc %b",
                           n - rezero_start, done, cal, settle_cf, settle_cc));
        if (settle_bias !== 1'b0)
            fail("settle_bias moved after done");
        if (trim !== code_at_done)
            fail("trim moved after done");
    endtask

    task automatic stream_rising_edge();
        int n;
        n = edge_count;
        if (rezero_start >= 0
            && n == rezero_start + rezero_clocks + cc_clocks + release_clocks) begin
            check_held(n);
            clear_reference();
        end else begin
            check_held(n);
        end
        if (n == rezero_start)
            rezeros++;
        sampled = expect_track;
        if (expect_track) begin
            decided    = cmp;
            sample_cap = cap;
            first_one  = decided && armed;
        end
        expect_track = 1'b0;
        expected = sampler_word(1'b0, 0, 1'b0, 1'b0, 0, sampled && first_one);
        if (sampler() !== expected)
            fail($sformatf("sampler %b after rising edge, expected %b", sampler(), expected));
    endtask

    task automatic stream_falling_edge();
        bit share_one, share_zero;
        share_one  = 1'b0;
        share_zero = 1'b0;
        if (rezero_start < 0) begin
            if (sampled) begin
                share_one  = decided && !first_one;
                share_zero = !decided;
                if (first_one) begin
                    armed = 1'b0;
                    copies++;
                end
                zeros = decided ? 0 : zeros + 1;
                cap   = 1 - cap;
                if (!armed && zeros >= idle_bits)
                    rezero_start = edge_count + 2;
            end
            expect_track = rezero_start < 0;
        end
        expected = sampler_word(expect_track, cap, share_one, share_zero, sample_cap, 1'b0);
        sampled  = 1'b0;
        if (sampler() !== expected)
            fail($sformatf("sampler %b after falling edge, expected %b", sampler(), expected));
    endtask

    // A search, then the stream in the bench's own loop.
    task automatic run_stream(input int bits);
        real residual;
        int  length;
        search(residual, length);
        code_at_done = trim;
        clear_reference();
        streaming = 1'b1;
        repeat (bits) begin
            @(negedge clk);
            #1;
            if (adapt) stream_falling_edge();
            else check_held(edge_count);
            @(posedge clk);
            #1;
            if (adapt) stream_rising_edge();
            else check_held(edge_count);
        end
        streaming = 1'b0;
    endtask

    // Reset two clocks into a re-zero, then a full search.
    task automatic reset_during_rezero();
        real residual;
        int  length;
        int  limit;
        search(residual, length);
        stream_bits.delete();
        push_bits("1", 1);
        push_zeros(idle_bits + 20);
        streaming = 1'b1;
        limit = edge_count + idle_bits + 10;
        while (done === 1'b1 && edge_count < limit)
            @(posedge clk);
        if (done !== 1'b0)
            fail("no re-zero after a one and IDLE_BITS zeros");
        repeat (2) @(posedge clk);
        #(CLK_NS / 4.0) rst_n = 1'b0;
        #1 check_reset_values("in a re-zero");
        streaming = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_reset_values("held in reset after a re-zero");
        search(residual, length);
        if ($abs(residual) > real'(lsb_uv) / 2.0 + 1.0)
            fail("residual after a reset in a re-zero");
    endtask

    task automatic push_bits(input string pattern, input int repeats);
        repeat (repeats)
            for (int i = 0; i < pattern.len(); i++)
                stream_bits.push_back(pattern[i] == "1");
    endtask

    task automatic push_zeros(input int count);
        repeat (count) stream_bits.push_back(1'b0);
    endtask

    localparam string WAKE = "001011001100";

    // Idle, frames, runs of zeros either side of IDLE_BITS, a frame during
    // a re-zero, a long burst of ones, then random runs.
    task automatic build_stream(output int bits);
        stream_bits.delete();
        push_zeros(40);
        push_bits(WAKE, 4);
        push_zeros(idle_bits + 14);
        push_bits(WAKE, 2);
        push_zeros(idle_bits - 1);
        push_bits("1", 1);
        push_zeros(idle_bits);
        push_bits(WAKE, 3);
        push_bits("1", 30);
        push_zeros(3 * idle_bits);
        for (int n = 0; n < 300; n++) begin
            push_zeros($urandom_range(2 * idle_bits, 0));
            push_bits("1", $urandom_range(3, 1));
        end
        push_zeros(2 * idle_bits);
        bits = stream_bits.size() + 4;
    endtask

    // ------------------------------------------------------------------ run
    real residual_uv;
    real worst_uv = 0.0;
    int  clocks;
    int  above = 0;
    int  code_held;
    int  cf_clock;
    int  stream_length;
    logic [4:0] pin_set_codes [$];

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
        idle_bits      = dut.IDLE_BITS;
        rezero_clocks  = dut.REZERO_CLOCKS;

        // noiseless sweep: every offset in range ends within half a step
        noisy = 1'b0;
        for (int step = -range_uv; step <= range_uv; step += 250) begin
            offset_uv = real'(step);
            search(residual_uv, clocks);
            clocks_per_search = clocks;
            pin_set_codes.push_back(trim);
            if ($abs(residual_uv) > real'(lsb_uv) / 2.0 + 1.0)
                fail("noiseless residual above half a step");
        end

        // the same sweep in adaptive mode ends on the same codes
        adaptive = 1'b1;
        for (int n = 0; n < pin_set_codes.size(); n++) begin
            offset_uv = real'(-range_uv + 250 * n);
            search(residual_uv, clocks);
            if (clocks != clocks_per_search)
                fail("adaptive search of another length");
            if (trim !== pin_set_codes[n])
                fail($sformatf("adaptive search ends on code %0d, pin-set on %0d", trim, pin_set_codes[n]));
        end

        // frame stream after done in adaptive mode, then in pin-set mode
        copies  = 0;
        rezeros = 0;
        offset_uv = 4100.0;
        build_stream(stream_length);
        run_stream(stream_length);
        if (copies < 4 || rezeros < 4)
            fail($sformatf("stream too short: %0d copies, %0d re-zeros", copies, rezeros));
        reset_during_rezero();
        adaptive = 1'b0;
        build_stream(stream_length);
        run_stream(stream_length);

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
        $display("adaptive_bits = %0d", stream_length);
        $display("adaptive_copies = %0d", copies);
        $display("adaptive_rezeros = %0d", rezeros);
        $display("adaptive_failures = %0d", adaptive_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
