// =============================================================================
// trim_sar.sv : settle sequence and offset-trim search
// =============================================================================
// A precision of 10 ns sets the tick of d_cosim's Icarus shim. While a carrier
// sets short time steps, ngspice can reject a step at a clock edge after the
// logic has run to it and step back by about 1 ns, which the shim reports as
// an error when the step back is longer than one tick.
`timescale 10ns / 10ns

module trim_sar #(
    parameter int SAMPLES        = 19,  // odd, majority vote a bit
    parameter int SETTLE         = 200, // bias release to bit 4, kicks decay
    parameter int BIAS_CLOCKS    = 25,  // synchronised start to bias release
    parameter int CC_CLOCKS      = 2,   // Cf release to cal low
    parameter int RELEASE_CLOCKS = 20,  // cal low to done, cal kicks decay
    parameter int IDLE_BITS      = 16,  // zeros after a one before a re-zero
    parameter int REZERO_CLOCKS  = 20   // Cf closed in a re-zero, vref settles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       adapt,        // static, set only in reset, so not synchronised
    output logic [4:0] trim,
    output logic       cal,
    output logic       done,
    output logic       settle_bias,
    output logic       settle_cf,
    output logic       settle_cc,
    output logic       track_a,
    output logic       track_b,
    output logic       share_a_one,
    output logic       share_a_zero,
    output logic       share_b_one,
    output logic       share_b_zero,
    output logic       copy_one,
    output logic       clear_levels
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
                                    larger(larger(CC_CLOCKS, REZERO_CLOCKS), 1023));
    localparam int CW      = $clog2(LONGEST + 1);
    localparam int ZW      = $clog2(IDLE_BITS + 1);

    // -------------------------------------------------------------- parameter checks
    if (SAMPLES < 1 || SAMPLES % 2 == 0) begin : g_samples_odd
        $error("trim_sar: SAMPLES must be odd and positive");
    end
    if (SETTLE < 1 || BIAS_CLOCKS < 1 || RELEASE_CLOCKS < 1 || CC_CLOCKS < 1) begin : g_phases
        $error("trim_sar: every phase must last at least one clock");
    end
    if (REZERO_CLOCKS < 1) begin : g_rezero
        $error("trim_sar: REZERO_CLOCKS must be at least one clock");
    end
    if (IDLE_BITS < 3) begin : g_idle_bits
        $error("trim_sar: IDLE_BITS must exceed the two zeros in a row of the wake pattern");
    end

    typedef enum logic [2:0] {IDLE, BIAS, SETTLING, DECIDE, COMPENSATE, RELEASE, HOLD, REZERO} state_t;

    state_t         state;
    logic [2:0]     bit_index;
    logic [CW-1:0]  count;
    logic [CW-1:0]  ones;
    logic [4:0]     code;
    logic [1:0]     start_sync;
    logic [1:0]     cmp_sync;
    logic           rezero_due;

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

                // Cf closed again with cal high, then the end of the search
                REZERO: begin
                    if (count == CW'(REZERO_CLOCKS - 1)) begin
                        settle_cf <= 1'b0;
                        state     <= COMPENSATE;
                        count     <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // HOLD: code held, start ignored until the next reset
                default: begin
                    if (rezero_due) begin
                        done      <= 1'b0;
                        cal       <= 1'b1;
                        settle_cf <= 1'b1;
                        settle_cc <= 1'b1;
                        state     <= REZERO;
                        count     <= '0;
                    end
                end
            endcase
        end
    end

    assign trim = code;

    // -------------------------------------------------------------- level sampler
    localparam int TRACK_A      = 0;
    localparam int TRACK_B      = 1;
    localparam int SHARE_A_ONE  = 2;
    localparam int SHARE_A_ZERO = 3;
    localparam int SHARE_B_ONE  = 4;
    localparam int SHARE_B_ZERO = 5;

    logic          decision;
    logic          live;
    logic          cap_b;
    logic          armed;
    logic          pending;
    logic [ZW-1:0] zeros;
    logic [ZW-1:0] zeros_next;
    logic          pending_next;
    logic          next_cap_b;
    logic [5:0]    want;
    logic [5:0]    rise_half;
    logic [5:0]    fall_half;
    logic [5:0]    switches;

    // Every track and share switch closes in the low half of the clock.
    // Each is the XOR of a falling-edge and a rising-edge register, and only
    // one of the two changes at any edge, so the switch drive cannot glitch.
    assign switches = rise_half ^ fall_half;

    // Bit k is the one sampled at rising edge k. Its share comes at the
    // falling edge after it, together with the track of bit k + 1 on the
    // other cap. The last zero of a run of IDLE_BITS still shares, but no
    // bit is tracked after it, and the re-zero starts one clock later, so
    // that no switch of the levels moves on the edge that raises clear_levels.
    always_comb begin
        zeros_next = zeros;
        if (live)
            zeros_next = decision ? '0 : (zeros == ZW'(IDLE_BITS)) ? zeros : zeros + 1'b1;
        pending_next = pending || (live && !decision && !armed && zeros_next == ZW'(IDLE_BITS));
        next_cap_b   = live ? !cap_b : cap_b;

        want = '0;
        if (live) begin
            want[cap_b ? SHARE_B_ONE  : SHARE_A_ONE]  = decision && !armed;
            want[cap_b ? SHARE_B_ZERO : SHARE_A_ZERO] = !decision;
        end
        if (!pending_next)
            want[next_cap_b ? TRACK_B : TRACK_A] = 1'b1;
    end

    // falling edges, at the bit boundaries
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            live      <= 1'b0;
            cap_b     <= 1'b0;
            armed     <= 1'b1;
            zeros     <= '0;
            pending   <= 1'b0;
            fall_half <= '0;
        end else if (!(adapt && done)) begin
            live      <= 1'b0;
            cap_b     <= 1'b0;
            armed     <= 1'b1;
            zeros     <= '0;
            pending   <= 1'b0;
            fall_half <= rise_half;
        end else begin
            live      <= !pending_next;
            cap_b     <= next_cap_b;
            armed     <= armed && !(live && decision);
            zeros     <= zeros_next;
            pending   <= pending_next;
            fall_half <= want ^ rise_half;
        end
    end

    // Rising edges, at the bit centres. decision is the only flop that
    // samples cmp for the levels. The sampler reads it half a clock later,
    // which gives a metastable sample that long to resolve. copy_one alone
    // follows it at once, because the first one must be copied while bb_out
    // still holds it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision   <= 1'b0;
            rise_half  <= '0;
            rezero_due <= 1'b0;
        end else begin
            decision   <= live && cmp;
            rise_half  <= fall_half;
            rezero_due <= pending;
        end
    end

    // gated by adapt, a static pin, so all of them stay low in pin-set mode
    assign track_a      = adapt && switches[TRACK_A];
    assign track_b      = adapt && switches[TRACK_B];
    assign share_a_one  = adapt && switches[SHARE_A_ONE];
    assign share_a_zero = adapt && switches[SHARE_A_ZERO];
    assign share_b_one  = adapt && switches[SHARE_B_ONE];
    assign share_b_zero = adapt && switches[SHARE_B_ZERO];
    assign copy_one     = adapt && decision && armed;
    assign clear_levels = adapt && !done;

endmodule
