// Reset test of tsense_ctrl: every output known once rst_n is asserted, with stop held high.

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int UNITS = 8;
    localparam real CLOCK_NS = 20.0;
    localparam int LATE_CYCLES = 20;           // units 4 and 7 run unreset until then
    localparam int RELEASE_CYCLES = 30;
    localparam int RUN_CYCLES = 600;           // past ready and a timed-out conversion

    logic clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // UNITS
    // Each unit holds its own inputs. clock_held keeps clk low (1) or high
    // (2) at a unit until reset is released.

    logic [UNITS-1:0] resets;
    logic [UNITS-1:0] enables;
    logic [UNITS-1:0] starts;
    logic [UNITS-1:0][13:0] offsets;
    logic [UNITS-1:0][10:0] gains;
    logic [UNITS-1:0][9:0] curves;
    logic [UNITS-1:0][12:0] codes;             // ovf and count
    logic [UNITS-1:0][1:0] clock_held;
    bit [UNITS-1:0] asserted = '0;
    bit [UNITS-1:0] released = '0;
    bit [UNITS-1:0] judged_after_release;

    wire [UNITS-1:0][29:0] outputs;

    for (genvar g = 0; g < UNITS; g++) begin : unit
        wire unit_clk = (clock_held[g] == 2'd1) ? 1'b0 : (clock_held[g] == 2'd2) ? 1'b1 : clk;
        wire rst_n = resets[g];
        wire en = enables[g];
        wire start = starts[g];
        wire [13:0] trim_offset = offsets[g];
        wire [10:0] trim_gain = gains[g];
        wire [9:0] trim_curve = curves[g];
        wire stop = 1'b1;
        wire [11:0] count = codes[g][11:0];
        wire ovf = codes[g][12];
        wire ready;
        wire busy;
        wire done;
        wire error;
        wire [8:0] temp;
        wire [12:0] raw;
        wire ldo_en;
        wire ring_en;
        wire clr;
        wire arm;

        tsense_ctrl dut (
            .*,
            .clk(unit_clk)
        );

        assign outputs[g] = {ready, busy, done, error, temp, raw, ldo_en, ring_en, clr, arm};
    end

    // UNKNOWN OUTPUTS

    int reset_unknowns = 0;
    int samples = 0;
    bit [UNITS-1:0] reported = '0;

    function automatic int unknown_bits(input logic [29:0] value);
        int bits = 0;
        for (int i = 0; i < 30; i++)
            bits += (value[i] !== 1'b0 && value[i] !== 1'b1);
        return bits;
    endfunction

    function automatic string unknown_names(input logic [29:0] value);
        string names [10];
        int widths [10];
        string found;
        logic [29:0] mask;
        int low;
        names = '{"ready", "busy", "done", "error", "temp", "raw", "ldo_en", "ring_en", "clr", "arm"};
        widths = '{1, 1, 1, 1, 9, 13, 1, 1, 1, 1};
        found = "";
        low = 30;
        for (int k = 0; k < 10; k++) begin
            low -= widths[k];
            mask = ((30'd1 << widths[k]) - 30'd1) << low;
            if (unknown_bits(value & mask) > 0)
                found = $sformatf("%s %s", found, names[k]);
        end
        return found;
    endfunction

    // Sampled 1 ns after each edge of clk, from the assertion of rst_n on.
    always @(clk) begin
        #1;
        for (int u = 0; u < UNITS; u++) begin
            int bits;
            if (!asserted[u] || (released[u] && !judged_after_release[u]))
                continue;
            samples++;
            bits = unknown_bits(outputs[u]);
            reset_unknowns += bits;
            if (bits > 0 && !reported[u]) begin
                reported[u] = 1'b1;
                if (released[u])
                    $display("FAIL %0t: unit %0d has unknown outputs%s after reset", $realtime, u,
                             unknown_names(outputs[u]));
                else
                    $display("FAIL %0t: unit %0d has unknown outputs%s in reset", $realtime, u,
                             unknown_names(outputs[u]));
            end
        end
    end

    // SEQUENCE
    // Units 0 to 2 and 4 to 6 have known inputs and are judged after reset
    // too. Unit 3 has every input unknown and is judged in reset only. Unit 7
    // starts with rst_n unknown.

    task automatic known_inputs(input int u, input bit enable, input bit request,
                                input int offset, input int gain, input int curve, input logic [12:0] code);
        enables[u] = enable;
        starts[u] = request;
        offsets[u] = 14'(offset);
        gains[u] = 11'(gain);
        curves[u] = 10'(curve);
        codes[u] = code;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        clock_held = '0;
        known_inputs(0, 1'b0, 1'b0, 0, 0, 0, 13'd0);
        known_inputs(1, 1'b1, 1'b1, 16383, 2047, 511, 13'h1fff);
        known_inputs(2, 1'b1, 1'b0, 2099, 844, -145, 13'd0);
        codes[2] = 'x;
        enables[3] = 1'bx;
        starts[3] = 1'bx;
        offsets[3] = 'x;
        gains[3] = 'x;
        curves[3] = 'x;
        codes[3] = 'x;
        known_inputs(4, 1'b1, 1'b1, 2099, 844, -145, 13'd531);
        known_inputs(5, 1'b1, 1'b1, 8191, 1024, -512, 13'd0);
        known_inputs(6, 1'b1, 1'b0, 0, 2047, 0, 13'hfff);
        known_inputs(7, 1'b1, 1'b1, 2002, 846, -152, 13'd650);
        clock_held[5] = 2'd1;
        clock_held[6] = 2'd2;
        judged_after_release = 8'b0111_0111;
        resets = 'x;

        #1;
        for (int u = 0; u < UNITS; u++)
            if (u != 4 && u != 7) begin
                resets[u] = 1'b0;
                asserted[u] = 1'b1;
            end
        resets[4] = 1'b1;

        repeat (LATE_CYCLES) @(negedge clk);
        resets[4] = 1'b0;
        resets[7] = 1'b0;
        asserted[4] = 1'b1;
        asserted[7] = 1'b1;

        repeat (RELEASE_CYCLES - LATE_CYCLES) @(negedge clk);
        resets = '1;
        released = '1;
        clock_held = '0;

        repeat (RUN_CYCLES) @(negedge clk);
        $display("%0d samples of %0d units", samples, UNITS);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
