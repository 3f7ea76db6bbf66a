// Pendith logic testbench
`timescale 1ns / 1ps

module pendith_logic_tb;

    localparam real PERIOD = 62.5;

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

    int errors = 0;
    int checks = 0;
    int range_checks = 0;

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

    // Compare outputs with an expectation
    task automatic expect_out(input logic [7:0] a_want, input logic [7:0] b_want,
                              input logic ovr_want, input string what);
        checks++;
        if (a !== a_want || b !== b_want || ovr !== ovr_want) begin
            errors++;
            if (errors <= 20)
                $display("ERROR %s at %0t: a=%0d b=%0d ovr=%b, want a=%0d b=%0d ovr=%b",
                         what, $time, a, b, ovr, a_want, b_want, ovr_want);
        end
    endtask

    // Step one clock, then apply the next code
    int x_model = 256;

    task automatic step(input int next_code, output int x_used);
        int sampled;
        sampled = code;
        @(posedge clk);
        #1;
        x_used = x_model;
        x_model = sampled;
        code = 9'(next_code);
    endtask

    // Advance the triangle tracker
    int d_now = 0;
    int direction = 0;

    task automatic advance_dither;
        if (d_now + 8 * direction > 64 || d_now + 8 * direction < -64) direction = -direction;
        d_now = d_now + 8 * direction;
    endtask

    int x_used;
    int sweep;
    int phase_count;
    int wait_count;
    bit stopped;
    logic [16:0] want;

    initial begin
        // Assert reset just after time zero. A declaration initialiser makes no
        // negedge, so the asynchronous reset would never fire.
        $display("reset: outputs during reset");
        #0.1 rst_n = 1'b0;
        #0.9;
        expect_out(8'd128, 8'd128, 1'b0, "reset at time zero");
        repeat (3) @(negedge clk);
        expect_out(8'd128, 8'd128, 1'b0, "reset held");

        $display("reset: release");
        code = 9'd300;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 expect_out(8'd128, 8'd128, 1'b0, "edges after release");
        end
        x_model = 300;
        step(300, x_used);
        expect_out(8'd150, 8'd150, 1'b0, "first code after release");

        $display("dither off: codes 0 to 511");
        for (sweep = 0; sweep < 514; sweep++) begin
            step(sweep < 512 ? sweep : 511, x_used);
            want = split(x_used, 0);
            expect_out(want[15:8], want[7:0], want[16], "dither off");
        end
        expect_out(8'd255, 8'd255, 1'b1, "code 511 dither off");

        $display("dither on: lock to the triangle at code 256");
        repeat (3) step(256, x_used);
        dither_en = 1'b1;
        wait_count = 0;
        do begin
            step(256, x_used);
            wait_count++;
        end while (a == 8'd128 && wait_count < 40);
        d_now = int'(a) - 128;
        if (d_now == 8) direction = 1;
        else if (d_now == -8) direction = -1;
        else begin
            errors++;
            $display("ERROR dither started at %0d, not next to zero", d_now);
            direction = 1;
        end
        expect_out(8'(128 + d_now), 8'(128 - d_now), 1'b0, "dither start");

        $display("dither on: every code at every phase");
        for (sweep = 0; sweep < 514; sweep++) begin
            for (phase_count = 0; phase_count < 32; phase_count++) begin
                step(sweep < 512 ? sweep : 256, x_used);
                advance_dither;
                want = split(x_used, d_now);
                expect_out(want[15:8], want[7:0], want[16], "dither on");
                if (x_used >= 127 && x_used <= 383) begin
                    range_checks++;
                    if (int'(a) + int'(b) != x_used || ovr !== 1'b0) begin
                        errors++;
                        $display("ERROR sum at x=%0d d=%0d: a=%0d b=%0d ovr=%b",
                                 x_used, d_now, a, b, ovr);
                    end
                end
            end
        end

        $display("dither off: stops at the next zero");
        dither_en = 1'b0;
        stopped = 1'b0;
        for (wait_count = 0; wait_count < 40; wait_count++) begin
            step(256, x_used);
            if (stopped) begin
                want = split(x_used, 0);
            end else begin
                advance_dither;
                want = split(x_used, d_now);
                if (wait_count >= 2 && d_now - 8 * direction == 0 && a === 8'd128) begin
                    stopped = 1'b1;
                    want = split(x_used, 0);
                end
            end
            expect_out(want[15:8], want[7:0], want[16], "dither stopping");
        end
        if (!stopped) begin
            errors++;
            $display("ERROR dither did not stop");
        end

        $display("reset: asserted mid-cycle");
        dither_en = 1'b1;
        repeat (60) step(500, x_used);
        code = 9'd256;
        #10 rst_n = 1'b0;
        #1 expect_out(8'd128, 8'd128, 1'b0, "asynchronous reset");
        @(negedge clk);

        // The dither starts at the fifth edge after release, so its first
        // step appears at the sixth and every edge before it changes nothing.
        $display("reset: release with dither enabled");
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1 expect_out(8'd128, 8'd128, 1'b0, "edges after second release");
        end
        @(posedge clk);
        #1 expect_out(8'd136, 8'd120, 1'b0, "first dither step after release");
        @(posedge clk);
        #1 expect_out(8'd144, 8'd112, 1'b0, "second dither step after release");

        $display("checks %0d, sum checks %0d, errors %0d", checks, range_checks, errors);
        if (errors != 0) $fatal(1, "FAIL");
        $display("PASS");
        $finish;
    end

endmodule
