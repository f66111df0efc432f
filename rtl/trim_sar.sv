// =============================================================================
// trim_sar.sv : settle sequence and offset-trim search
// =============================================================================
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SAMPLES        = 19,  // odd, majority vote a bit
    parameter int SETTLE         = 200, // bias release to bit 4, kicks decay
    parameter int BIAS_CLOCKS    = 25,  // synchronised start to bias release
    parameter int CC_CLOCKS      = 2,   // Cf release to cal low
    parameter int RELEASE_CLOCKS = 20   // cal low to done, cal kicks decay
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done,
    output logic       settle_bias,
    output logic       settle_cf,
    output logic       settle_cc
);

    // The synchroniser delays cmp by two clocks, so each bit waits two clocks
    // after its trial code is applied before the first sample counts.
    localparam int LATENCY = 2;
    localparam int SLOTS   = SAMPLES + LATENCY;

    function automatic int larger(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    // One counter serves every phase. It is at least 10 bits wide, so the
    // routed logic keeps its size when a phase is raised up to 1023 clocks.
    localparam int LONGEST = larger(larger(larger(SLOTS, SETTLE), larger(BIAS_CLOCKS, RELEASE_CLOCKS)),
                                    larger(CC_CLOCKS, 1023));
    localparam int CW      = $clog2(LONGEST + 1);

    // -------------------------------------------------------------- parameter checks
    if (SAMPLES < 1 || SAMPLES % 2 == 0) begin : g_samples_odd
        $error("trim_sar: SAMPLES must be odd and positive");
    end
    if (SETTLE < 1 || BIAS_CLOCKS < 1 || RELEASE_CLOCKS < 1 || CC_CLOCKS < 1) begin : g_phases
        $error("trim_sar: every phase must last at least one clock");
    end

    typedef enum logic [2:0] {IDLE, BIAS, SETTLING, DECIDE, COMPENSATE, RELEASE, HOLD} state_t;

    state_t         state;
    logic [2:0]     bit_index;
    logic [CW-1:0]  count;
    logic [CW-1:0]  ones;
    logic [4:0]     code;
    logic [1:0]     start_sync;
    logic [1:0]     cmp_sync;

    // -------------------------------------------------------------- synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            cmp_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end

    // -------------------------------------------------------------- sequence and search
    // Reset closes every settle switch and holds cal high, so the receiver
    // stays deaf until the whole sequence has ended.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 3'd4;
            count       <= '0;
            ones        <= '0;
            code        <= 5'd16;
            cal         <= 1'b1;
            done        <= 1'b0;
            settle_bias <= 1'b1;
            settle_cf   <= 1'b1;
            settle_cc   <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        state <= BIAS;
                        count <= '0;
                    end
                end

                BIAS: begin
                    if (count == CW'(BIAS_CLOCKS - 1)) begin
                        settle_bias <= 1'b0;
                        state       <= SETTLING;
                        count       <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLING: begin
                    if (count == CW'(SETTLE - 1)) begin
                        state     <= DECIDE;
                        bit_index <= 3'd4;
                        code      <= 5'd16;
                        count     <= '0;
                        ones      <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDE: begin
                    if (count == CW'(SLOTS - 1)) begin
                        // keep the bit while the input reads above the trip
                        if ((ones + CW'(cmp_sync[1])) <= CW'(SAMPLES / 2))
                            code[bit_index] <= 1'b0;
                        count <= '0;
                        ones  <= '0;
                        // Cf is released while cal still shorts rf_in, so
                        // Cin stores the det_out of no carrier even when a
                        // carrier is on. Released after cal, it stored a
                        // carrier's step and left the receiver deaf.
                        if (bit_index == 3'd0) begin
                            state     <= COMPENSATE;
                            settle_cf <= 1'b0;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 1'b1;
                        if (count >= CW'(LATENCY))
                            ones <= ones + CW'(cmp_sync[1]);
                    end
                end

                COMPENSATE: begin
                    if (count == CW'(CC_CLOCKS - 1)) begin
                        settle_cc <= 1'b0;
                        cal       <= 1'b0;
                        state     <= RELEASE;
                        count     <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RELEASE: begin
                    if (count == CW'(RELEASE_CLOCKS - 1)) begin
                        done  <= 1'b1;
                        state <= HOLD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;  // HOLD: code held, start ignored until the next reset
            endcase
        end
    end

    assign trim = code;

endmodule
