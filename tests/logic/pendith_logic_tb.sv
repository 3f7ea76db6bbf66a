// Pendith logic testbench
`timescale 1ns / 1ps

module pendith_logic_tb;

    localparam real PERIOD = 62.5;

    // Design timing that the reference follows: two-stage synchronisers on the
    // reset release and on dither_en, and a triangle that resets two steps
    // ahead of its rising zero.
    localparam int RELEASE_EDGES = 2;
    localparam int ENABLE_EDGES = 2;
    localparam int RESET_STEP = 6;
    localparam int WATCHDOG_CLOCKS = 200000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dither_en = 1'b0;
    logic [8:0] code = 9'd256;
    wire  [7:0] a;
    wire  [7:0] b;
    wire        ovr;

    pendith_logic dut (
        .clk(clk), .rst_n(rst_n), .dither_en(dither_en), .code(code),
        .a(a), .b(b), .ovr(ovr)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;
    int sum_checks = 0;
    bit reset_seen = 1'b0;

    // Reference split
    function automatic logic [16:0] split(input int x, input int d);
        int a_full, b_full, a_out, b_out;
        bit over;
        a_full = x / 2 + d;
        if (d <= 0) a_full += x % 2;
        b_full = x - a_full;
        over = a_full < 0 || a_full > 255 || b_full < 0 || b_full > 255;
        a_out = a_full < 0 ? 0 : a_full > 255 ? 255 : a_full;
        b_out = b_full < 0 ? 0 : b_full > 255 ? 255 : b_full;
        return {over, 8'(a_out), 8'(b_out)};
    endfunction

    // Reference triangle, 8 codes a step between -64 and +64 over 32 clocks
    function automatic int triangle(input int step);
        int t;
        t = step < 16 ? step : 32 - step;
        return 8 * t - 64;
    endfunction

    // Reference state
    int ref_hold;
    int ref_step;
    bit ref_on;
    bit [ENABLE_EDGES-1:0] ref_enable;
    int ref_x;
    logic [7:0] ref_a;
    logic [7:0] ref_b;
    logic ref_ovr;
    int used_x;
    int used_d;
    int used_step;
    bit used_on;
    bit used_valid;

    // Phases at which each listed code was checked
    localparam int LISTED_COUNT = 7;
    int listed[LISTED_COUNT] = '{0, 127, 128, 383, 384, 510, 511};
    bit [31:0] phases_on[LISTED_COUNT];
    bit        seen_off[LISTED_COUNT];

    task automatic reference_reset;
        ref_hold = RELEASE_EDGES;
        ref_step = RESET_STEP;
        ref_on = 1'b0;
        ref_enable = '0;
        ref_x = 256;
        ref_a = 8'd128;
        ref_b = 8'd128;
        ref_ovr = 1'b0;
        used_valid = 1'b0;
    endtask

    task automatic reference_edge;
        logic [16:0] want;
        int d;
        if (ref_hold > 0) begin
            ref_hold--;
            used_valid = 1'b0;
            return;
        end

        d = ref_on ? triangle(ref_step) : 0;
        want = split(ref_x, d);
        {ref_ovr, ref_a, ref_b} = want;
        used_x = ref_x;
        used_d = d;
        used_step = ref_step;
        used_on = ref_on;
        used_valid = 1'b1;

        for (int i = 0; i < LISTED_COUNT; i++)
            if (listed[i] == ref_x) begin
                if (ref_on) phases_on[i][ref_step] = 1'b1;
                else        seen_off[i] = 1'b1;
            end

        if (triangle(ref_step) == 0) ref_on = ref_enable[ENABLE_EDGES-1];
        ref_enable = {ref_enable[ENABLE_EDGES-2:0], dither_en};
        ref_x = int'(code);
        ref_step = (ref_step + 1) % 32;
    endtask

    // Run the reference beside the design
    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) reference_reset();
        else                reference_edge();

    // Count a failed check, reporting the first few
    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("MISMATCH %s at %0.1f ns", message, $realtime);
    endtask

    // Compare the outputs with an expectation
    task automatic expect_out(input logic [7:0] a_want, input logic [7:0] b_want,
                              input logic ovr_want, input string what);
        checks++;
        if ((^{a, b, ovr}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output, a %b b %b ovr %b", what, a, b, ovr));
        end else if (a !== a_want || b !== b_want || ovr !== ovr_want) begin
            fail($sformatf("%s: a %0d b %0d ovr %b, want a %0d b %0d ovr %b",
                           what, a, b, ovr, a_want, b_want, ovr_want));
        end
    endtask

    task automatic expect_reference(input string what);
        expect_out(ref_a, ref_b, ref_ovr, what);
    endtask

    // Sample the outputs mid-cycle for unknown levels
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk)
        if (reset_seen) begin
            checks++;
            if ((^{a, b, ovr}) === 1'bx) begin
                unknown_outputs++;
                fail($sformatf("mid-cycle sample: unknown output, a %b b %b ovr %b", a, b, ovr));
            end
        end

    // Step one clock, check against the reference, then apply the next code
    task automatic step(input int next_code, input string what);
        @(posedge clk);
        #1;
        expect_reference(what);
        if (used_valid && used_on && used_x >= 127 && used_x <= 383) begin
            sum_checks++;
            if (int'(a) + int'(b) != used_x || ovr !== 1'b0)
                fail($sformatf("dithered sum at x %0d d %0d: a %0d b %0d ovr %b",
                               used_x, used_d, a, b, ovr));
        end
        code = 9'(next_code);
    endtask

    // Stop a run that never finishes
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("WATCHDOG no finish after %0d clocks", WATCHDOG_CLOCKS);
        $fatal(1, "watchdog");
    end

    int seed = 20240611;
    int run_length;
    int edges;
    int first_step;
    logic [8:0] pick;

    initial begin
        // Assert reset at time zero. The nonblocking assignment lands after
        // every process waits on its edge, so the x to 0 change is a negedge
        // that the asynchronous reset and the gate-level flip-flops both see.
        $display("reset: asserted from time zero");
        rst_n <= 1'b0;
        #0.1 expect_out(8'd128, 8'd128, 1'b0, "reset at time zero");
        repeat (3) step(256, "reset held");
        expect_out(8'd128, 8'd128, 1'b0, "reset held");

        $display("reset: release");
        code = 9'd300;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            step(300, "edges after release");
            expect_out(8'd128, 8'd128, 1'b0, "edges after release");
        end
        step(300, "first code after release");
        expect_out(8'd150, 8'd150, 1'b0, "first code after release");

        $display("dither off: codes 0 to 511");
        for (int sweep = 0; sweep < 514; sweep++)
            step(sweep < 512 ? sweep : 511, "dither off");
        expect_out(8'd255, 8'd255, 1'b1, "code 511 dither off");

        $display("dither on: start at code 256");
        repeat (3) step(256, "code 256");
        dither_en = 1'b1;
        first_step = 0;
        for (edges = 1; edges <= 40 && first_step == 0; edges++) begin
            step(256, "dither start");
            if (a !== 8'd128) first_step = edges;
        end
        if (first_step == 0 || first_step > 2 + ENABLE_EDGES + 16)
            fail($sformatf("dither started %0d edges after enable", first_step));
        if (!((a === 8'd136 && b === 8'd120) || (a === 8'd120 && b === 8'd136)))
            fail($sformatf("dither first step a %0d b %0d, not 8 codes from 128", a, b));

        $display("dither on: every code at every phase");
        for (int sweep = 0; sweep < 514; sweep++)
            repeat (32) step(sweep < 512 ? sweep : 256, "dither on");

        $display("dither off: stops at the next zero");
        dither_en = 1'b0;
        repeat (2 + ENABLE_EDGES + 16) step(256, "dither stopping");
        repeat (40) begin
            step(256, "dither stopped");
            expect_out(8'd128, 8'd128, 1'b0, "dither stopped");
        end

        $display("dither toggled at random: 4000 clocks");
        for (int clock = 0; clock < 4000; clock += run_length) begin
            run_length = 1 + {$random(seed)} % 40;
            dither_en = {$random(seed)} % 2;
            repeat (run_length) begin
                pick = {$random(seed)} % 4 == 0 ? 9'(listed[{$random(seed)} % LISTED_COUNT])
                                                : 9'({$random(seed)} % 512);
                step(pick, "dither toggled");
            end
        end

        $display("reset: asserted mid-cycle");
        dither_en = 1'b1;
        repeat (60) step(500, "code 500 before reset");
        code = 9'd256;
        #10 rst_n = 1'b0;
        #1 expect_out(8'd128, 8'd128, 1'b0, "asynchronous reset");
        @(negedge clk);

        // The dither starts at the fifth edge after release, so its first
        // step appears at the sixth and every edge before it changes nothing.
        $display("reset: release with dither enabled");
        rst_n = 1'b1;
        repeat (5) begin
            step(256, "edges after second release");
            expect_out(8'd128, 8'd128, 1'b0, "edges after second release");
        end
        step(256, "first dither step after release");
        expect_out(8'd136, 8'd120, 1'b0, "first dither step after release");
        step(256, "second dither step after release");
        expect_out(8'd144, 8'd112, 1'b0, "second dither step after release");

        $display("reset: 2 ns pulse between edges");
        repeat (40) step(510, "code 510 before pulse");
        #20 rst_n = 1'b0;
        #1 expect_out(8'd128, 8'd128, 1'b0, "reset pulse");
        #1 rst_n = 1'b1;
        repeat (60) step(383, "after reset pulse");

        // Check the coverage of the listed codes
        for (int i = 0; i < LISTED_COUNT; i++) begin
            if (phases_on[i] != 32'hffff_ffff)
                fail($sformatf("code %0d checked at phases %h only", listed[i], phases_on[i]));
            if (!seen_off[i])
                fail($sformatf("code %0d never checked with dither off", listed[i]));
        end

        $display("summary: checks %0d sum_checks %0d failures %0d unknown_outputs %0d",
                 checks, sum_checks, failures, unknown_outputs);
        $finish;
    end

endmodule
