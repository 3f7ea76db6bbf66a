// Pendith model testbench

`timescale 1ns / 1ps

module pendith_model_tb;

    localparam real HALF_PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dither_en = 1'b0;
    logic [8:0] code = 9'd256;
    logic       ovr;
    real        current;
    real        vtia;
    real        out;

    pendith_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .dither_en (dither_en),
        .code      (code),
        .ovr       (ovr),
        .current   (current),
        .vtia      (vtia),
        .out       (out)
    );

    always #HALF_PERIOD clk = ~clk;

    string stimulus_name;
    string record_name;
    int    dither;
    int    stimulus;
    int    record;
    int    value;
    int    clocks = 0;
    int    overranges = 0;

    initial begin
        // Assert reset at time zero, so the logic sees its edge
        rst_n = 1'b0;

        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name)
                || !$value$plusargs("dither=%d", dither)) begin
            $display("error: give +stimulus=FILE +record=FILE +dither=0|1");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0) begin
            $display("error: cannot read %0s", stimulus_name);
            $fatal(1);
        end
        record = $fopen(record_name, "w");
        if (record == 0) begin
            $display("error: cannot write %0s", record_name);
            $fatal(1);
        end
        $fdisplay(record, "out vtia current ovr");

        // Release reset between edges, with dither_en set from the start
        dither_en = dither != 0;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // Apply one code a clock, and record the output after each edge
        while ($fscanf(stimulus, "%d\n", value) == 1) begin
            if (value < 0 || value > 511) begin
                $display("error: code %0d at line %0d", value, clocks + 1);
                $fatal(1);
            end
            code = value[8:0];
            @(posedge clk);
            #1;
            $fdisplay(record, "%.12e %.12e %.12e %0d", out, vtia, current, ovr);
            if (ovr) overranges++;
            clocks++;
            @(negedge clk);
        end
        if (!$feof(stimulus)) begin
            $display("error: %0s holds a line that is not a code after line %0d", stimulus_name, clocks);
            $fatal(1);
        end
        $fclose(record);
        $display("clocks = %0d", clocks);
        $display("overrange_clocks = %0d", overranges);
        $finish;
    end

endmodule

module pendith_model_filter_tb;

    localparam real HALF_PERIOD = 31.25;

    logic clk = 1'b0;
    real  in;
    real  out;

    pendith_model_filter dut (
        .clk (clk),
        .run (1'b1),
        .in  (in),
        .out (out)
    );

    always #HALF_PERIOD clk = ~clk;

    string stimulus_name;
    string record_name;
    int    stimulus;
    int    record;
    real   value;
    int    clocks = 0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name)) begin
            $display("error: give +stimulus=FILE +record=FILE");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0) begin
            $display("error: cannot read %0s", stimulus_name);
            $fatal(1);
        end
        record = $fopen(record_name, "w");
        if (record == 0) begin
            $display("error: cannot write %0s", record_name);
            $fatal(1);
        end
        $fdisplay(record, "out");

        // Hold one level a clock, which the next edge reads, and record the output after that edge
        while ($fscanf(stimulus, "%f\n", value) == 1) begin
            in = value;
            @(posedge clk);
            #1;
            $fdisplay(record, "%.12e", out);
            clocks++;
        end
        if (!$feof(stimulus)) begin
            $display("error: %0s holds a line that is not a level after line %0d", stimulus_name, clocks);
            $fatal(1);
        end
        $fclose(record);
        $display("clocks = %0d", clocks);
        $finish;
    end

endmodule
