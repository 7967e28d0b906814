// Phase of one ring mod 120 from its tap state and its two cycle counters, and its advance a clock.
`timescale 1ns/1ps

module megring_ringphase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       live,                    // the retimed bits come from a clock edge after reset
    input  logic [4:0] state,
    input  logic [1:0] count_a,                 // Johnson code {x1, x0}
    input  logic [1:0] count_b,
    output logic [6:0] advance,                 // 0 to 119 states
    output logic       advance_known
);

    logic [1:0] turns_a, turns_b, turns, offset, offset_now, measured;
    logic       read_a, both_safe, learned;
    logic [6:0] phase, last_phase;
    logic       sampled, last_sampled, known, last_known, through_a, last_through_a;

    // JOHNSON CODE
    // 00, 01, 11, 10 count 0 to 3
    assign turns_a = {count_a[1], count_a[1] ^ count_a[0]};
    assign turns_b = {count_b[1], count_b[1] ^ count_b[0]};

    // COUNTER SELECT
    // A toggles as the state enters 1 and B as it enters 16, so each is read
    // only where it has settled for seven states and will hold for seven more.
    assign read_a    = (state >= 5'd8) && (state <= 5'd22);
    assign both_safe = ((state >= 5'd3) && (state <= 5'd13)) || ((state >= 5'd18) && (state <= 5'd28));

    // A-TO-B OFFSET
    // B counts half a turn after A, and may miss its first edge after reset,
    // so the offset is measured wherever both counters are settled.
    assign measured   = (state < 5'd16) ? turns_a - turns_b - 2'd1 : turns_a - turns_b;
    assign offset_now = both_safe ? measured : offset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset  <= '0;
            learned <= 1'b0;
        end else if (live && both_safe) begin
            offset  <= measured;
            learned <= 1'b1;
        end
    end

    // PHASE
    assign turns = read_a ? turns_a : turns_b + offset_now + {1'b0, state < 5'd16};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= '0;
            sampled        <= 1'b0;
            known          <= 1'b0;
            through_a      <= 1'b0;
            last_phase     <= '0;
            last_sampled   <= 1'b0;
            last_known     <= 1'b0;
            last_through_a <= 1'b0;
        end else begin
            phase          <= 7'd30 * {5'd0, turns} + {2'd0, state};
            sampled        <= live;
            known          <= live && (learned || both_safe);
            through_a      <= read_a;
            last_phase     <= phase;
            last_sampled   <= sampled;
            last_known     <= known;
            last_through_a <= through_a;
        end
    end

    // ADVANCE MOD 120
    // Before the offset is first learned an advance is still exact where both
    // phases came through the same counter, so a ring that sits in one
    // counter's range from reset, as a ring locked to the clock may, still
    // gives steps.
    assign advance = (phase >= last_phase) ? phase - last_phase : phase + 7'd120 - last_phase;

    assign advance_known = sampled && last_sampled
                        && (last_known || (through_a && last_through_a) || (!through_a && !last_through_a && !known));

endmodule
