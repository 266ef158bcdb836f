// ----------------------------------------------------------------------------
// sar_fsm_cosim.sv  trim search on one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first node of each of its lists to the vector's MSB,
// so the instance lists run in[9] to in[0] and out[7] to out[0].
module sar_fsm_cosim (
    input  wire [9:0] in,
    output wire [7:0] out
);

    sar_fsm core (
        .clk      (in[9]),
        .rst_n    (in[8]),
        .cmp      (in[7]),
        .ovr      (in[6]),
        .ovr_word (in[5:0]),
        .code     (out[7:3]),
        .swap     (out[2]),
        .done     (out[1]),
        .rail     (out[0])
    );

endmodule
