// Conversions of the product control around the real-number model, as a plan file lists them.

`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_NS = 20.0;           // 50 MHz
    localparam int TIMEOUT_CYCLES = 1000;      // a conversion's cycles, far above its 60 or so

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic [13:0] trim_offset;
    logic [10:0] trim_gain;
    logic signed [9:0] trim_curve;

    logic ready, busy, done, error;
    logic signed [8:0] temp;
    logic [12:0] raw;
    logic ldo_en, ring_en, clr, arm;
    logic stop, ovf;
    logic [11:0] count;

    real vdd;
    real vss = 0.0;
    real vref;
    real ibias = 2e-6;
    real die_temp = 25.0;
    real phase = -1.0;

    always #(CLOCK_NS / 2) clk = ~clk;

    tsense_ctrl control (
        .clk, .rst_n, .en, .start, .trim_offset, .trim_gain, .trim_curve,
        .ready, .busy, .done, .error, .temp, .raw, .ldo_en, .ring_en, .clr, .arm,
        .stop, .count, .ovf
    );

    tsense_model model (
        .VDD(vdd), .VSS(vss), .VREF(vref), .IBIAS(ibias), .ldo_en, .ring_en, .clr, .arm,
        .stop, .count, .ovf, .temp_c(die_temp), .c_phase(phase)
    );

    // TRIM WORDS
    // Nominal-looking words unless the caller gives its own; benches that
    // judge raw alone need none.

    int offset_word = 2099;
    int gain_word = 844;
    int curve_word = -145;

    initial begin
        void'($value$plusargs("trim_offset=%d", offset_word));
        void'($value$plusargs("trim_gain=%d", gain_word));
        void'($value$plusargs("trim_curve=%d", curve_word));
        trim_offset = 14'(offset_word);
        trim_gain = 11'(gain_word);
        trim_curve = 10'(curve_word);
    end

    // PLAN
    // Each line: temperature, C phase (negative for a drawn one) and the
    // number of conversions there, back to back with start held high as in
    // production. start drops in the cycle of the last done.

    int conversions = 0;

    task automatic convert(input int number);
        int cycles = 0;
        int finished = 0;
        @(negedge clk) start = 1'b1;
        while (finished < number) begin
            @(posedge clk);
            #1;
            cycles++;
            if (error || cycles > number * TIMEOUT_CYCLES) begin
                $display("model_tb: conversion %0d at %0.3f C ended without a result", conversions + 1, die_temp);
                $fatal(1);
            end
            if (done) begin
                finished++;
                conversions++;
                if (finished == number)
                    start = 1'b0;
                $display("conversion temp_c=%0.3f phase=%0.9f raw=%0d temp=%0d",
                    die_temp, model.c_opening, raw, temp);
            end
        end
        @(negedge clk);
    endtask

    initial begin : run
        string path;
        string line;
        int file;
        int lines;
        int at;
        real plan_temp;
        real plan_phase;

        if (!$value$plusargs("plan=%s", path)) begin
            $display("model_tb: no plan; give +plan=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model_tb: cannot read %s", path);
            $fatal(1);
        end

        lines = 0;

        // Power-up once, the model's rail and supply at their nominal values
        #1;
        vdd = model.vdd_nominal;
        vref = model.vref_nominal;
        #(3 * CLOCK_NS) rst_n = 1'b1;
        #(2 * CLOCK_NS) en = 1'b1;
        wait (ready);

        while ($fgets(line, file)) begin
            lines++;
            if ($sscanf(line, "%f %f %d", plan_temp, plan_phase, at) != 3 || at < 1) begin
                $display("model_tb: %s:%0d: expected \"TEMP PHASE COUNT\"", path, lines);
                $fatal(1);
            end
            die_temp = plan_temp;
            phase = plan_phase;
            #1;
            $display("point temp_c=%0.3f expected=%0.4f", die_temp, model.expected_count());
            convert(at);
        end
        $fclose(file);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
