`timescale 1ns / 1fs

module hopin_phase_detector (
    input  logic data,
    input  logic clock,
    output logic pd
);

    // no reset, as the flip-flop in the circuit, so pd is unknown until the first edge
    always @(posedge clock)
        pd <= data;

endmodule
