// Second-order sinc decimator by 32 with a gain of 1024.
`timescale 1ns/1ps

module megring_sinc2 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [5:0]  step,
    output logic signed [15:0] data,
    output logic               valid
);

    logic signed [15:0] integral1, integral2;
    logic signed [15:0] last_integral2, last_comb1;
    logic signed [15:0] comb1;
    logic [4:0]         count;
    logic [1:0]         words;       // words since reset, saturating

    // INTEGRATORS
    // Both wrap at 16 bits. The combs take differences modulo 2^16 and the
    // true output fits in 16 bits, so the wrap cancels.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
        end else begin
            integral1 <= integral1 + step;
            integral2 <= integral2 + integral1;
        end
    end

    // COMBS AT THE WORD RATE
    assign comb1 = integral2 - last_integral2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count          <= '0;
            last_integral2 <= '0;
            last_comb1     <= '0;
            data           <= '0;
            words          <= '0;
            valid          <= 1'b0;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd31) begin
                last_integral2 <= integral2;
                last_comb1     <= comb1;
                data           <= comb1 - last_comb1;
                if (words != 2'd3)
                    words <= words + 2'd1;

                // The first three words see a partly filled filter
                valid <= (words == 2'd3);
            end
        end
    end

endmodule
