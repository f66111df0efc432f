// =============================================================================
// trim_sar.sv : offset-trim successive approximation with majority vote
// =============================================================================
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SAMPLES = 255,   // odd, majority of SAMPLES decides a bit
    parameter int SETTLE  = 2      // clocks with the input shorted before bit 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done
);

    // The synchroniser delays cmp by two clocks, so each bit waits two clocks
    // after its trial code is applied before the first sample counts.
    localparam int LATENCY = 2;
    localparam int SLOTS   = SAMPLES + LATENCY;
    localparam int CW      = $clog2(SLOTS + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, DECIDE, HOLD} state_t;

    state_t         state;
    logic [2:0]     bit_index;
    logic [CW-1:0]  slot;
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

    // -------------------------------------------------------------- search
    // Reset holds cal high, so the baseline settles with rf_in shorted, and
    // the receiver stays deaf until the first search has ended.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd4;
            slot      <= '0;
            ones      <= '0;
            code      <= 5'd16;
            cal       <= 1'b1;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        state <= SETTLING;
                        slot  <= '0;
                    end
                end

                SETTLING: begin
                    if (slot == CW'(SETTLE - 1)) begin
                        state     <= DECIDE;
                        bit_index <= 3'd4;
                        code      <= 5'd16;
                        slot      <= '0;
                        ones      <= '0;
                    end else begin
                        slot <= slot + 1'b1;
                    end
                end

                DECIDE: begin
                    if (slot == CW'(SLOTS - 1)) begin
                        // keep the bit while the input reads above the trip
                        if ((ones + CW'(cmp_sync[1])) <= CW'(SAMPLES / 2))
                            code[bit_index] <= 1'b0;
                        slot <= '0;
                        ones <= '0;
                        if (bit_index == 3'd0) begin
                            state <= HOLD;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        slot <= slot + 1'b1;
                        if (slot >= CW'(LATENCY))
                            ones <= ones + CW'(cmp_sync[1]);
                    end
                end

                default: ;  // HOLD: code held until the next reset
            endcase
        end
    end

    assign trim = code;

endmodule
