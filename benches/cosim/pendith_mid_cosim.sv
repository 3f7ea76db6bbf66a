// Pendith logic holding midscale
`timescale 1ns / 1ps

// Keep every port a scalar in this order. ivlng maps the d_cosim input
// vector onto the inputs and the output vector onto the outputs as declared.
// Bit 7 of each channel leaves inverted, because the bench's bridges hold
// every output low at the operating point and it must read a = b = 128.
module pendith_mid_cosim (
    input  wire clk,
    input  wire rst_n,
    output wire a0,
    output wire a1,
    output wire a2,
    output wire a3,
    output wire a4,
    output wire a5,
    output wire a6,
    output wire a7_n,
    output wire b0,
    output wire b1,
    output wire b2,
    output wire b3,
    output wire b4,
    output wire b5,
    output wire b6,
    output wire b7_n,
    output wire ovr
);

    wire [7:0] a;
    wire [7:0] b;

    pendith_logic logic_core (
        .clk(clk), .rst_n(rst_n), .dither_en(1'b1), .code(9'd256),
        .a(a), .b(b), .ovr(ovr)
    );

    assign a0 = a[0];
    assign a1 = a[1];
    assign a2 = a[2];
    assign a3 = a[3];
    assign a4 = a[4];
    assign a5 = a[5];
    assign a6 = a[6];
    assign a7_n = ~a[7];
    assign b0 = b[0];
    assign b1 = b[1];
    assign b2 = b[2];
    assign b3 = b[3];
    assign b4 = b[4];
    assign b5 = b[5];
    assign b6 = b[6];
    assign b7_n = ~b[7];

endmodule
