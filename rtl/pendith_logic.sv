// Pendith dither and split

module pendith_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dither_en,
    input  logic [8:0] code,
    output logic [7:0] a,
    output logic [7:0] b,
    output logic       ovr
);

    localparam logic [4:0] PHASE_RISING_ZERO = 5'd8;
    localparam logic [4:0] PHASE_FALLING_ZERO = 5'd24;

    // Reset two steps ahead of the rising zero, where dither_en has passed
    // its synchroniser, so the dither starts at the fifth edge after release.
    localparam logic [4:0] PHASE_RESET = 5'd6;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       dither_on;
    logic [4:0] phase;
    logic [8:0] x;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise dither enable
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], dither_en};

    // Triangle from the phase
    logic [4:0]         fold;
    logic signed [8:0]  triangle;
    logic signed [7:0]  dither;
    logic               at_zero;

    assign fold     = phase[4] ? 5'd0 - phase : phase;
    assign triangle = $signed({1'b0, fold, 3'b000}) - 9'sd64;
    assign dither   = dither_on ? triangle[7:0] : 8'sd0;
    assign at_zero  = (phase == PHASE_RISING_ZERO) || (phase == PHASE_FALLING_ZERO);

    // Split the code
    logic signed [10:0] half;
    logic signed [10:0] odd;
    logic signed [10:0] a_full;
    logic signed [10:0] b_full;
    logic               a_low, a_high, b_low, b_high;

    assign half   = $signed({3'b000, x[8:1]});
    assign odd    = (dither <= 0) ? $signed({10'd0, x[0]}) : 11'sd0;
    assign a_full = half + 11'(dither) + odd;
    assign b_full = $signed({2'b00, x}) - a_full;
    assign a_low  = a_full < 0;
    assign a_high = a_full > 255;
    assign b_low  = b_full < 0;
    assign b_high = b_full > 255;

    // Advance phase, gate dither, register code and outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase     <= PHASE_RESET;
            dither_on <= 1'b0;
            x         <= 9'd256;
            a         <= 8'd128;
            b         <= 8'd128;
            ovr       <= 1'b0;
        end else begin
            phase <= phase + 5'd1;
            if (at_zero) dither_on <= enable_sync[1];
            x   <= code;
            a   <= a_low ? 8'd0 : a_high ? 8'd255 : a_full[7:0];
            b   <= b_low ? 8'd0 : b_high ? 8'd255 : b_full[7:0];
            ovr <= a_low | a_high | b_low | b_high;
        end

endmodule
