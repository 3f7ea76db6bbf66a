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

    // The logic build writes this include beside the tone table. It sets TONE_FILE,
    // TONE_CLOCKS, TONE_START and LEAD_CLOCKS.
    `include "pendith_tone.svh"

    localparam int SEQUENCE_CLOCKS = LEAD_CLOCKS + TONE_CLOCKS;

    // The table file holds the preamble and then one period. The last entry
    // must stay unknown, which shows that the file held no code too many.
    logic [8:0] sequence_codes [0:SEQUENCE_CLOCKS];
    logic [8:0] code;
    int         position = 0;
    int         clocks = 0;
    wire  [7:0] a;
    wire  [7:0] b;

    // Play the preamble once, then the period from its start code
    function automatic logic [8:0] sequence_code(int place);
        if (place < LEAD_CLOCKS) return sequence_codes[place];
        return sequence_codes[LEAD_CLOCKS + (TONE_START + place - LEAD_CLOCKS) % TONE_CLOCKS];
    endfunction

    // Read and check the tone table
    initial begin
        $readmemh(TONE_FILE, sequence_codes);
        for (int n = 0; n < SEQUENCE_CLOCKS; n++)
            if ($isunknown(sequence_codes[n]) || sequence_codes[n] < 9'd128 || sequence_codes[n] > 9'd383) begin
                $display("error: %0s gives code %0d no value within 128 to 383", TONE_FILE, n);
                $fatal(1);
            end
        if (!$isunknown(sequence_codes[SEQUENCE_CLOCKS])) begin
            $display("error: %0s holds more than %0d codes", TONE_FILE, SEQUENCE_CLOCKS);
            $fatal(1);
        end
        code = HOLD_MIDSCALE ? 9'd256 : sequence_code(0);
    end

    // Step through the sequence from the release of reset, repeating the period
    always @(posedge clk)
        if (!rst_n)                               position <= 0;
        else if (position + 1 < SEQUENCE_CLOCKS) position <= position + 1;
        else                                      position <= LEAD_CLOCKS;

    // Report progress every 64 clocks
    always @(posedge clk)
        if (rst_n) begin
            if (clocks % 64 == 0) $display("tone bench: %0.1f us simulated", $realtime / 1000.0);
            clocks <= clocks + 1;
        end

    // Change the code on the falling edge, away from the sampling edge
    always @(negedge clk)
        code <= HOLD_MIDSCALE ? 9'd256 : rst_n ? sequence_code(position) : sequence_code(0);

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
