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

    trim_sar dut (.clk, .rst_n, .start, .cmp, .trim, .cal, .done);

    always #(CLK_NS / 2.0) clk = ~clk;

    int unknown_outputs = 0;
    int wrong_values    = 0;
    int checks          = 0;
    int unsigned seed   = 7;

    // Each output bit is counted on its own, so one X in the code counts once.
    task automatic check(input string where);
        logic [6:0] outputs;
        outputs = {trim, cal, done};
        checks++;
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("FAIL: output bit %0d unknown %s", i, where);
            end
        if (trim !== 5'd16 || cal !== 1'b1 || done !== 1'b0) begin
            wrong_values++;
            $display("FAIL: reset values %s: trim %0d cal %b done %b", where, trim, cal, done);
        end
    endtask

    task automatic check_known(input string where);
        checks++;
        if ((^{trim, cal, done}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL: unknown output %s", where);
        end
    endtask

    initial begin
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

        // release, a search with a random comparator, and reset at every phase
        for (int phase = 0; phase < 1300; phase += 37) begin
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
