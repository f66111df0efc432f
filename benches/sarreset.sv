// =============================================================================
// sarreset.sv : reset test of trim_sar in Icarus
// =============================================================================
`timescale 1ns / 1ps

module sarreset;

    localparam real CLK_NS = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;

    // One instance in each mode, on the same inputs. Outputs, least
    // significant first: done, cal, trim[0] to trim[4], settle_bias,
    // settle_cf, settle_cc, track_a, track_b, share_a_one, share_a_zero,
    // share_b_one, share_b_zero, copy_one, clear_levels.
    localparam int WIDTH = 18;

    wire [WIDTH-1:0] pin_set_word;
    wire [WIDTH-1:0] adaptive_word;

    trim_sar pin_set (
        .clk, .rst_n, .start, .cmp, .adapt(1'b0),
        .trim(pin_set_word[6:2]), .cal(pin_set_word[1]), .done(pin_set_word[0]),
        .settle_bias(pin_set_word[7]), .settle_cf(pin_set_word[8]), .settle_cc(pin_set_word[9]),
        .track_a(pin_set_word[10]), .track_b(pin_set_word[11]),
        .share_a_one(pin_set_word[12]), .share_a_zero(pin_set_word[13]),
        .share_b_one(pin_set_word[14]), .share_b_zero(pin_set_word[15]),
        .copy_one(pin_set_word[16]), .clear_levels(pin_set_word[17]));

    trim_sar adaptive (
        .clk, .rst_n, .start, .cmp, .adapt(1'b1),
        .trim(adaptive_word[6:2]), .cal(adaptive_word[1]), .done(adaptive_word[0]),
        .settle_bias(adaptive_word[7]), .settle_cf(adaptive_word[8]), .settle_cc(adaptive_word[9]),
        .track_a(adaptive_word[10]), .track_b(adaptive_word[11]),
        .share_a_one(adaptive_word[12]), .share_a_zero(adaptive_word[13]),
        .share_b_one(adaptive_word[14]), .share_b_zero(adaptive_word[15]),
        .copy_one(adaptive_word[16]), .clear_levels(adaptive_word[17]));

    always #(CLK_NS / 2.0) clk = ~clk;

    int unknown_outputs = 0;
    int wrong_values    = 0;
    int checks          = 0;
    int unsigned seed   = 7;

    // clear_levels is the only output whose reset value depends on the mode
    localparam logic [WIDTH-1:0] PIN_SET_RESET  = {1'b0, 7'd0, 3'b111, 5'd16, 1'b1, 1'b0};
    localparam logic [WIDTH-1:0] ADAPTIVE_RESET = {1'b1, 7'd0, 3'b111, 5'd16, 1'b1, 1'b0};

    // Each output bit is counted on its own, so one X in the code counts once.
    task automatic count_unknowns(input string mode, input logic [WIDTH-1:0] now, input string where);
        for (int i = 0; i < WIDTH; i++)
            if (now[i] !== 1'b0 && now[i] !== 1'b1) begin
                unknown_outputs++;
                $display("FAIL: %s output bit %0d unknown %s", mode, i, where);
            end
    endtask

    task automatic check_word(input string mode, input logic [WIDTH-1:0] now,
                              input logic [WIDTH-1:0] expected, input string where);
        count_unknowns(mode, now, where);
        if (now !== expected) begin
            wrong_values++;
            $display("FAIL: %s reset values %s: %b, expected %b", mode, where, now, expected);
        end
    endtask

    task automatic check(input string where);
        checks++;
        check_word("pin-set", pin_set_word, PIN_SET_RESET, where);
        check_word("adaptive", adaptive_word, ADAPTIVE_RESET, where);
    endtask

    task automatic check_known(input string where);
        checks++;
        count_unknowns("pin-set", pin_set_word, where);
        count_unknowns("adaptive", adaptive_word, where);
    endtask

    int sequence_clocks;
    int rezero_clocks;

    initial begin
        // whole sequence from start to done, plus a margin past it that
        // covers a re-zero of the adaptive instance
        sequence_clocks = 3 + pin_set.BIAS_CLOCKS + pin_set.SETTLE + 5 * (pin_set.SAMPLES + 2)
                          + pin_set.RELEASE_CLOCKS + pin_set.CC_CLOCKS + 10;
        rezero_clocks   = 2 * pin_set.IDLE_BITS + pin_set.REZERO_CLOCKS + pin_set.CC_CLOCKS
                          + pin_set.RELEASE_CLOCKS;

        // power-up: registers start unknown, reset asserted with no clock edge
        #(CLK_NS / 3.0) rst_n = 1'b0;
        #1 check("at first reset, before any clock");
        repeat (3) @(posedge clk);
        #1 check("held in reset with clocks");

        // inputs toggling while reset is held
        for (int n = 0; n < 20; n++) begin
            @(negedge clk);
            start = $urandom(seed) & 1;
            cmp   = $urandom(seed) & 1;
            #1 check("with inputs toggling in reset");
        end
        start = 1'b0;

        // release, a search with a random comparator, and reset at every clock
        for (int phase = 0; phase <= sequence_clocks; phase++) begin
            rst_n = 1'b1;
            @(posedge clk);
            start = 1'b1;
            for (int n = 0; n < phase; n++) begin
                @(negedge clk);
                cmp = $urandom(seed) & 1;
                if (n == 3) start = 1'b0;
                check_known($sformatf("%0d clocks after start", n));
            end
            #(CLK_NS / 7.0) rst_n = 1'b0;
            #1 check($sformatf("after reset at clock %0d of a search", phase));
            @(posedge clk);
            #1 check($sformatf("one clock into reset at clock %0d", phase));
        end

        // after done, a one and then zeros, with reset at every clock up to
        // the end of the re-zero that follows
        for (int phase = 0; phase <= rezero_clocks; phase++) begin
            rst_n = 1'b1;
            cmp   = 1'b0;
            @(posedge clk);
            start = 1'b1;
            repeat (4) @(negedge clk);
            start = 1'b0;
            while (adaptive_word[0] !== 1'b1) begin
                @(negedge clk);
                cmp = $urandom(seed) & 1;
                check_known("in a search");
            end
            cmp = 1'b1;
            for (int n = 0; n < phase; n++) begin
                @(negedge clk);
                cmp = 1'b0;
                check_known($sformatf("%0d clocks after done", n));
            end
            #(CLK_NS / 7.0) rst_n = 1'b0;
            #1 check($sformatf("after reset at clock %0d after done", phase));
            @(posedge clk);
            #1 check($sformatf("one clock into reset at clock %0d after done", phase));
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_values);
        $finish;
    end

endmodule
