// Pendith real-number model

`timescale 1ns / 1ps

module pendith_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dither_en,
    input  logic [8:0] code,
    output logic       ovr,
    output real        current,
    output real        vtia,
    output real        out
);

    // The block runs of each corner and seed write this include into the run folder.
    // It sets CURRENT_OFF, the bit currents, TIA_C0 to TIA_C2, FILTER_GAIN,
    // FILTER_OFFSET and the discrete filter's FILTER_B1, B2, A1 and A2.
    `include "pendith_model_params.svh"

    logic [7:0] a;
    logic [7:0] b;

    pendith_logic split (
        .clk       (clk),
        .rst_n     (rst_n),
        .dither_en (dither_en),
        .code      (code),
        .a         (a),
        .b         (b),
        .ovr       (ovr)
    );

    // Sum the bit currents drawn from the summing node
    always_comb begin
        current = CURRENT_OFF;
        for (int k = 0; k < 8; k++) begin
            if (a[k]) current = current + bit_current_a[k];
            if (b[k]) current = current + bit_current_b[k];
        end
    end

    // TIA transfer
    always_comb vtia = TIA_C0 + TIA_C1 * current + TIA_C2 * current * current;

    // Filter, the zero-order-hold equivalent of its biquad at the clock
    // y[n] = b1 u[n-1] + b2 u[n-2] - a1 y[n-1] - a2 y[n-2], out = offset + gain y
    // The edge reads vtia before the logic's outputs move, so u[n-1] is the
    // level held over the clock period that just ended.
    real u1, u2, y1, y2;
    real y;
    bit  started = 1'b0;

    always @(posedge clk) begin
        // Start from rest at the first known level, so no record settles from zero
        if (!started && !$isunknown({a, b})) begin
            u2 = vtia;
            y1 = vtia;
            y2 = vtia;
            started = 1'b1;
        end
        if (started) begin
            y   = FILTER_B1 * vtia + FILTER_B2 * u2 - FILTER_A1 * y1 - FILTER_A2 * y2;
            u2  = vtia;
            y2  = y1;
            y1  = y;
            out = FILTER_OFFSET + FILTER_GAIN * y;
        end
    end

endmodule
