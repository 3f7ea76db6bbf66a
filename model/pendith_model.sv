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
    // It sets CURRENT_OFF, the bit currents and TIA_C0 to TIA_C2.
    `include "pendith_model_params.svh"

    logic [7:0] a;
    logic [7:0] b;
    logic       known;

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

    // Start the filter once the channel codes are known
    assign known = (^{a, b}) !== 1'bx;

    pendith_model_filter filter (
        .clk (clk),
        .run (known),
        .in  (vtia),
        .out (out)
    );

endmodule

module pendith_model_filter (
    input  logic clk,
    input  logic run,
    input  real  in,
    output real  out
);

    // The block runs write this include beside the model's own. It sets FILTER_GAIN,
    // FILTER_OFFSET, the discrete filter's FILTER_T11 to T22, FILTER_H1 and H2,
    // SLOPE_SCALE, and the buffer's BUFFER_CENTRE and BUFFER_XS to BUFFER_SSS.
    `include "pendith_model_filter_params.svh"

    // The state is the zero-order-hold equivalent of the filter's biquad at the clock,
    // y[n] = T11 y[n-1] + T12 w[n-1] + H1 u[n-1] and w[n] = T21 y[n-1] + T22 w[n-1] + H2 u[n-1],
    // where w is the slope of y over w0. The edge reads the input before the logic's
    // outputs move, so u[n-1] is the level held over the clock period that just ended.
    real y, w, y_next;
    real linear, level, slope;
    bit  started = 1'b0;

    always @(posedge clk) begin
        // Start from rest at the first known level, so no record settles from zero
        if (!started && run) begin
            y = in;
            w = 0.0;
            started = 1'b1;
        end
        if (started) begin
            y_next = FILTER_T11 * y + FILTER_T12 * w + FILTER_H1 * in;
            w      = FILTER_T21 * y + FILTER_T22 * w + FILTER_H2 * in;
            y      = y_next;

            // Linear output, its distance from the tone's centre, and its slope over the tone's angular frequency
            linear = FILTER_OFFSET + FILTER_GAIN * y;
            level  = linear - BUFFER_CENTRE;
            slope  = FILTER_GAIN * SLOPE_SCALE * w;

            // Add the buffer's dynamic distortion. Every term holds the slope, so a settled level sees none.
            out = linear + BUFFER_XS * level * slope + BUFFER_SS * slope * slope
                + BUFFER_XSS * level * slope * slope + BUFFER_SSS * slope * slope * slope;
        end
    end

endmodule
