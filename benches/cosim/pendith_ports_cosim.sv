// Pendith logic with scalar ports
`timescale 1ns / 1ps

// Keep every port a scalar in this order. ivlng maps the d_cosim input
// vector onto the inputs and the output vector onto the outputs as declared.
module pendith_ports_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire dither_en,
    input  wire code0,
    input  wire code1,
    input  wire code2,
    input  wire code3,
    input  wire code4,
    input  wire code5,
    input  wire code6,
    input  wire code7,
    input  wire code8,
    output wire a0,
    output wire a1,
    output wire a2,
    output wire a3,
    output wire a4,
    output wire a5,
    output wire a6,
    output wire a7,
    output wire b0,
    output wire b1,
    output wire b2,
    output wire b3,
    output wire b4,
    output wire b5,
    output wire b6,
    output wire b7,
    output wire ovr
);

    pendith_logic logic_core (
        .clk(clk), .rst_n(rst_n), .dither_en(dither_en),
        .code({code8, code7, code6, code5, code4, code3, code2, code1, code0}),
        .a({a7, a6, a5, a4, a3, a2, a1, a0}),
        .b({b7, b6, b5, b4, b3, b2, b1, b0}),
        .ovr(ovr)
    );

endmodule
