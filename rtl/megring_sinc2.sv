// Second-order sinc decimator by 32 with a gain of 1024 and a saturating word.
`timescale 1ns/1ps

module megring_sinc2 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               hold,            // steps not yet known, words not counted
    input  logic signed [7:0]  step,
    output logic signed [15:0] data,
    output logic               valid,
    output logic               over
);

    localparam int WIDTH = 18;                  // holds 119 x 1024
    localparam logic signed [WIDTH-1:0] FULL       = 18'sd32767;
    localparam logic signed [WIDTH-1:0] OVER_LIMIT = 18'sd14336;   // 14 states a clock

    logic signed [WIDTH-1:0] integral1, integral2;
    logic signed [WIDTH-1:0] last_integral2, last_comb1;
    logic signed [WIDTH-1:0] comb1, word;
    logic [4:0]              count;
    logic [1:0]              words;             // whole words of known steps, saturating
    logic                    held;              // a step of this word was not known

    // INTEGRATORS
    // Both wrap at WIDTH bits. The combs take differences modulo 2^WIDTH and
    // the true word fits, so the wrap cancels.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
        end else begin
            integral1 <= integral1 + WIDTH'(step);
            integral2 <= integral2 + integral1;
        end
    end

    // COMBS AT THE WORD RATE
    assign comb1 = integral2 - last_integral2;
    assign word  = comb1 - last_comb1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count          <= '0;
            last_integral2 <= '0;
            last_comb1     <= '0;
            data           <= '0;
            over           <= 1'b0;
            words          <= '0;
            held           <= 1'b0;
            valid          <= 1'b0;
        end else begin
            count <= count + 5'd1;
            held  <= (held || hold) && (count != 5'd31);
            if (count == 5'd31) begin
                last_integral2 <= integral2;
                last_comb1     <= comb1;
                data           <= (word > FULL) ? 16'sd32767 : (word < -FULL) ? -16'sd32767 : word[15:0];
                over           <= (word > OVER_LIMIT) || (word < -OVER_LIMIT);

                // The first three words see a partly filled filter
                if (hold || held)
                    words <= '0;
                else if (words != 2'd3)
                    words <= words + 2'd1;
                valid <= !(hold || held) && (words == 2'd3);
            end
        end
    end

endmodule
