// Two-ring phase decoding, differencing and decimation for Megring.
`timescale 1ns/1ps

module megring_dsp (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        qp,
    input  logic [14:0]        qn,
    output logic signed [5:0]  step,
    output logic signed [15:0] data,
    output logic               valid,
    output logic               over
);

    localparam logic signed [15:0] OVER_LIMIT = 16'sd14336;   // 14 states a clock

    logic [14:0]        qp_retimed, qn_retimed;
    logic [4:0]         state_p, state_n;
    logic [4:0]         phase_next, phase, last_phase;
    logic [4:0]         delta;
    logic signed [5:0]  step_next;

    // RETIMING
    // The samplers launch on the rising edge, so their bits are taken on the
    // falling edge to keep clear of their clock-to-Q.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            qp_retimed <= '0;
            qn_retimed <= '0;
        end else begin
            qp_retimed <= qp;
            qn_retimed <= qn;
        end
    end

    // DECODE
    megring_decode decode_p (.taps(qp_retimed), .state(state_p));
    megring_decode decode_n (.taps(qn_retimed), .state(state_n));

    // PHASE DIFFERENCE MOD 30
    assign phase_next = (state_p >= state_n) ? state_p - state_n
                                             : state_p + 5'd30 - state_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            last_phase <= '0;
        end else begin
            phase      <= phase_next;
            last_phase <= phase;
        end
    end

    // STEP WINDOW
    // The first difference is taken mod 30 into -15 .. +14. A residue of 15
    // follows the sign of the previous step, so a run of +15 steps at the top
    // of the range still reads as +15.
    assign delta = (phase >= last_phase) ? phase - last_phase
                                         : phase + 5'd30 - last_phase;

    assign step_next = (delta < 5'd15)  ? $signed({1'b0, delta})
                     : (delta > 5'd15)  ? $signed({1'b0, delta}) - 6'sd30
                     : (step > 6'sd0)   ? 6'sd15
                     :                    -6'sd15;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else
            step <= step_next;
    end

    // DECIMATION
    megring_sinc2 sinc2 (
        .clk   (clk),
        .rst_n (rst_n),
        .step  (step),
        .data  (data),
        .valid (valid)
    );

    assign over = (data > OVER_LIMIT) || (data < -OVER_LIMIT);

endmodule
