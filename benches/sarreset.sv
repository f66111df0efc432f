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
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       settle_bias;
    logic       settle_cf;
    logic       settle_cc;

    trim_sar dut (.clk, .rst_n, .start, .cmp, .trim, .cal, .done,
                  .settle_bias, .settle_cf, .settle_cc);

    always #(CLK_NS / 2.0) clk = ~clk;

    int unknown_outputs = 0;
    int wrong_values    = 0;
    int checks          = 0;
    int unsigned seed   = 7;

    // Outputs, least significant first: done, cal, trim[0] to trim[4],
    // settle_bias, settle_cf, settle_cc.
    localparam int WIDTH = 10;
    localparam logic [WIDTH-1:0] RESET_VALUES = {3'b111, 5'd16, 1'b1, 1'b0};

    function automatic logic [WIDTH-1:0] outputs();
        return {settle_cc, settle_cf, settle_bias, trim, cal, done};
    endfunction

    // Each output bit is counted on its own, so one X in the code counts once.
    task automatic count_unknowns(input string where);
        logic [WIDTH-1:0] now;
        now = outputs();
        for (int i = 0; i < WIDTH; i++)
            if (now[i] !== 1'b0 && now[i] !== 1'b1) begin
                unknown_outputs++;
                $display("FAIL: output bit %0d unknown %s", i, where);
            end
    endtask

    task automatic check(input string where);
        checks++;
        count_unknowns(where);
        if (outputs() !== RESET_VALUES) begin
            wrong_values++;
            $display("FAIL: reset values %s: trim %0d cal %b done %b settle %b%b%b",
                     where, trim, cal, done, settle_bias, settle_cf, settle_cc);
        end
    endtask

    task automatic check_known(input string where);
        checks++;
        count_unknowns(where);
    endtask

    int sequence_clocks;

    initial begin
        // whole sequence from start to done, plus a margin past it
        sequence_clocks = 3 + dut.BIAS_CLOCKS + dut.SETTLE + 5 * (dut.SAMPLES + 2)
                          + dut.RELEASE_CLOCKS + dut.CC_CLOCKS + 10;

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

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_values);
        $finish;
    end

endmodule
