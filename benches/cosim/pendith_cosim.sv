// Pendith logic with a tone source
`timescale 1ns / 1ps

// Keep every port a scalar in this order. ivlng maps the d_cosim input
// vector onto the inputs and the output vector onto the outputs as declared.
// Bit 7 of each channel leaves inverted, because the bench's bridges hold
// every output low at the operating point and it must read a = b = 128.
// HOLD_MIDSCALE = 1 holds code 256 in place of the tone, for the midscale drift bench.
module pendith_cosim #(
    parameter bit HOLD_MIDSCALE = 1'b0
) (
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

    localparam int TONE_CLOCKS = 320;

    logic [8:0] tone [0:TONE_CLOCKS - 1];
    logic [8:0] code;
    int         count = 0;
    wire  [7:0] a;
    wire  [7:0] b;

    // Fill one tone period
    initial begin
        for (int n = 0; n < TONE_CLOCKS; n++)
            tone[n] = 9'($rtoi($floor(255.5 + 127.75 * $sin(2.0 * 3.141592653589793 * n / TONE_CLOCKS + 0.1) + 0.5)));
        code = HOLD_MIDSCALE ? 9'd256 : tone[0];
    end

    // Count clocks from the release of reset
    always @(posedge clk)
        if (!rst_n) count <= 0;
        else        count <= (count + 1) % TONE_CLOCKS;

    // Report progress every 64 clocks
    always @(posedge clk)
        if (rst_n && count % 64 == 0)
            $display("tone bench: %0.1f us simulated", $realtime / 1000.0);

    // Change the code on the falling edge, away from the sampling edge
    always @(negedge clk)
        code <= HOLD_MIDSCALE ? 9'd256 : rst_n ? tone[count] : tone[0];

    pendith_logic logic_core (
        .clk(clk), .rst_n(rst_n), .dither_en(1'b1), .code(code),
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
