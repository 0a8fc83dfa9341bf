// Single-vector wrapper of sar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// Vectors are in the order of the XSPICE port lists, most significant first:
// inputs [rst_n clk cmp test tcode5..tcode0],
// outputs [samp arm_open arm_close sen cm4..cm0 cmt cn4..cn0 dout5..dout0 dvalid cmp_q].
module sar_ctrl_cosim (
    input  logic [9:0]  inputs,
    output logic [22:0] outputs
);

    sar_ctrl core (
        .clk       (inputs[8]),
        .rst_n     (inputs[9]),
        .cmp       (inputs[7]),
        .test      (inputs[6]),
        .tcode     (inputs[5:0]),
        .samp      (outputs[22]),
        .arm_open  (outputs[21]),
        .arm_close (outputs[20]),
        .sen       (outputs[19]),
        .cm        (outputs[18:14]),
        .cmt       (outputs[13]),
        .cn        (outputs[12:8]),
        .dout      (outputs[7:2]),
        .dvalid    (outputs[1]),
        .cmp_q     (outputs[0])
    );

endmodule
