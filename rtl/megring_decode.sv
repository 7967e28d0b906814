// Phase state of one ring from its 15 sampled taps.
`timescale 1ns/1ps

module megring_decode (
    input  logic [14:0] taps,
    output logic [4:0]  state
);

    logic [14:0] level;
    logic [3:0]  ones;

    // Odd taps are inverted, so a ring with one wavefront reads as a thermometer
    assign level = taps ^ 15'h2aaa;

    assign ones = 4'($countones(level));

    // The emptying half counts down from 30, so a metastable tap moves the state by one at most
    assign state = level[0]      ? {1'b0, ones}
                 : (ones == 4'd0) ? 5'd0
                 : 5'd30 - {1'b0, ones};

endmodule
