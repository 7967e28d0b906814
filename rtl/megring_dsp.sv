// Two-ring phase decoding, differencing and decimation for Megring.
`timescale 1ns/1ps

module megring_dsp (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        qp,
    input  logic [14:0]        qn,
    input  logic [1:0]         ap,
    input  logic [1:0]         bp,
    input  logic [1:0]         an,
    input  logic [1:0]         bn,
    output logic signed [7:0]  step,
    output logic signed [15:0] data,
    output logic               valid,
    output logic               over
);

    logic [14:0] qp_retimed, qn_retimed;
    logic [1:0]  ap_retimed, bp_retimed, an_retimed, bn_retimed;
    logic [4:0]  state_p, state_n;
    logic [6:0]  advance_p, advance_n;
    logic        known_p, known_n;
    logic        steps_known;
    logic        live;

    // RETIMING
    // The samplers launch on the rising edge, so their bits are taken on the
    // falling edge to keep clear of their clock-to-Q.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            qp_retimed <= '0;
            qn_retimed <= '0;
            ap_retimed <= '0;
            bp_retimed <= '0;
            an_retimed <= '0;
            bn_retimed <= '0;
        end else begin
            qp_retimed <= qp;
            qn_retimed <= qn;
            ap_retimed <= ap;
            bp_retimed <= bp;
            an_retimed <= an;
            bn_retimed <= bn;
        end
    end

    // The samplers and the retiming flops leave reset cleared, and the retimed
    // word of the first rising edge after reset is still that cleared word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            live <= 1'b0;
        else
            live <= 1'b1;
    end

    // DECODE
    megring_decode decode_p (.taps(qp_retimed), .state(state_p));
    megring_decode decode_n (.taps(qn_retimed), .state(state_n));

    megring_ringphase ring_p (
        .clk           (clk),
        .rst_n         (rst_n),
        .live          (live),
        .state         (state_p),
        .count_a       (ap_retimed),
        .count_b       (bp_retimed),
        .advance       (advance_p),
        .advance_known (known_p)
    );

    megring_ringphase ring_n (
        .clk           (clk),
        .rst_n         (rst_n),
        .live          (live),
        .state         (state_n),
        .count_a       (an_retimed),
        .count_b       (bn_retimed),
        .advance       (advance_n),
        .advance_known (known_n)
    );

    // STEP
    // Zero wherever either ring's advance is not known.
    assign steps_known = known_p && known_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else if (steps_known)
            step <= $signed({1'b0, advance_p}) - $signed({1'b0, advance_n});
        else
            step <= '0;
    end

    // DECIMATION
    megring_sinc2 sinc2 (
        .clk   (clk),
        .rst_n (rst_n),
        .hold  (!steps_known),
        .step  (step),
        .data  (data),
        .valid (valid),
        .over  (over)
    );

endmodule
