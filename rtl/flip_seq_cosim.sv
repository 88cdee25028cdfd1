// Flip sequencer for d_cosim

`timescale 1ns / 1ps

// Vectors rather than scalars, because d_cosim maps one input and one output
// vector in a fixed order (most significant bit first): {clk, rst_n, ovr} and
// {flip, valid, done}
module flip_seq_cosim (
    input  wire [2:0] inputs,
    output wire [2:0] outputs
);

    flip_seq sequencer (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .state_log2(4'd4),
        .blank(4'd10),
        .ovr(inputs[0]),
        .flip(outputs[2]),
        .valid(outputs[1]),
        .done(outputs[0])
    );

endmodule
