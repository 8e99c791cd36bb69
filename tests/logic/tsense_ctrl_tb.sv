// Self-checking testbench of the conversion control around a behavioural core.

`timescale 1ns / 1ps

module tsense_ctrl_tb;

    localparam int UNITS = 3;
    localparam real CLOCK_NS = 20.0;
    localparam int READY_CYCLES = 200;
    localparam int TIMEOUT_CYCLES = 100;
    localparam real WINDOW_NS = 1013.0;        // arm to stop, a W period and 128 more

    // STIMULUS AND OUTPUTS

    logic clk = 1'b0;
    logic [UNITS-1:0] rst_n;
    logic [UNITS-1:0] en;
    logic [UNITS-1:0] start;
    logic [UNITS-1:0][13:0] trim_offset;
    logic [UNITS-1:0][10:0] trim_gain;
    logic [UNITS-1:0][9:0] trim_curve;

    wire [UNITS-1:0] ready;
    wire [UNITS-1:0] busy;
    wire [UNITS-1:0] done;
    wire [UNITS-1:0] error;
    wire [UNITS-1:0][8:0] temp;
    wire [UNITS-1:0][12:0] raw;
    wire [UNITS-1:0] ldo_en;
    wire [UNITS-1:0] ring_en;
    wire [UNITS-1:0] clr;
    wire [UNITS-1:0] arm;

    // CORE MODEL STATE

    logic [UNITS-1:0] stop;
    logic [UNITS-1:0][11:0] count;
    logic [UNITS-1:0] ovf;

    real window_ns [UNITS];
    logic [12:0] next_raw [UNITS];
    bit never_close [UNITS];               // the window never closes
    bit stop_stuck [UNITS];                // clr leaves stop high
    bit free_running [UNITS];              // the window ignores arm falling and ring_en
    int window_id [UNITS];
    realtime window_open [UNITS];
    realtime window_closed [UNITS];

    // MONITOR STATE

    int cycle = 0;
    int done_pulses [UNITS];
    int done_long [UNITS];
    realtime done_time [UNITS];
    int clr_pulses [UNITS];
    int clr_long [UNITS];
    int clr_cycle [UNITS];
    int arm_cycle [UNITS];
    int arm_early [UNITS];
    int sync_kept [UNITS];                 // synchroniser not cleared by clr
    int busy_not_ready [UNITS];
    int enables_apart [UNITS];

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;
    bit monitoring = 1'b0;

    always #(CLOCK_NS / 2) clk = ~clk;

    always @(posedge clk) cycle++;

    // DEVICES AND CORE MODELS

    for (genvar g = 0; g < UNITS; g++) begin : unit

        tsense_ctrl #(
            .READY_CYCLES(READY_CYCLES),
            .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
        ) dut (
            .clk(clk),
            .rst_n(rst_n[g]),
            .en(en[g]),
            .start(start[g]),
            .trim_offset(trim_offset[g]),
            .trim_gain(trim_gain[g]),
            .trim_curve(trim_curve[g]),
            .ready(ready[g]),
            .busy(busy[g]),
            .done(done[g]),
            .error(error[g]),
            .temp(temp[g]),
            .raw(raw[g]),
            .ldo_en(ldo_en[g]),
            .ring_en(ring_en[g]),
            .clr(clr[g]),
            .arm(arm[g]),
            .stop(stop[g]),
            .count(count[g]),
            .ovf(ovf[g])
        );

        // The counter and window flag power up unknown with stop high.
        initial begin
            stop[g] = 1'b1;
            count[g] = 'x;
            ovf[g] = 1'bx;
        end

        always @(posedge clr[g]) begin
            window_id[g]++;
            #0.5;
            if (!stop_stuck[g])
                stop[g] = 1'b0;
            count[g] = '0;
            ovf[g] = 1'b0;
        end

        always @(negedge arm[g])
            if (!free_running[g])
                window_id[g]++;

        always @(posedge arm[g]) begin
            window_id[g]++;
            fork
                run_window(g, window_id[g]);
            join_none
        end

        // Outputs are sampled 1 ns after each rising clock edge.
        always @(posedge clk) begin
            bit done_before;
            bit clr_before;
            bit arm_before;
            done_before = done[g];
            clr_before = clr[g];
            arm_before = arm[g];
            #1;
            if (done[g]) begin
                if (done_before)
                    done_long[g]++;
                else begin
                    done_pulses[g]++;
                    done_time[g] = $realtime - 1.0;
                end
            end
            if (clr[g]) begin
                if (clr_before)
                    clr_long[g]++;
                else begin
                    clr_pulses[g]++;
                    clr_cycle[g] = cycle;
                end
            end
            if (arm[g] && !arm_before) begin
                arm_cycle[g] = cycle;
                if (cycle != clr_cycle[g] + 1)
                    arm_early[g]++;
                if (unit[g].dut.stop_meta !== 1'b0 || unit[g].dut.stop_sync !== 1'b0)
                    sync_kept[g]++;
            end
            if ((busy[g] || clr[g] || arm[g]) && !ready[g] && en[g])
                busy_not_ready[g]++;
            if (ldo_en[g] !== ring_en[g])
                enables_apart[g]++;
        end

    end

    task automatic run_window(input int u, input int id);
        window_open[u] = $realtime;
        count[u] = ~next_raw[u][11:0];
        #(window_ns[u] - 0.7);
        if (id == window_id[u] && (ring_en[u] || free_running[u]) && !never_close[u]) begin
            count[u] = next_raw[u][11:0];
            ovf[u] = next_raw[u][12];
            #0.7;
            stop[u] = 1'b1;
            window_closed[u] = $realtime;
        end
    endtask

    // UNKNOWN OUTPUTS

    // The reduction is used because $isunknown of this concatenation reads
    // true in Icarus 13 with every bit known.
    always @(clk) begin
        #0.5;
        if (monitoring && (^{ready, busy, done, error, temp, raw, ldo_en, ring_en, clr, arm}) === 1'bx) begin
            if (reset_unknowns == 0)
                $display("FAIL %0t: unknown output after reset", $realtime);
            reset_unknowns++;
        end
    end

    // CHECKS

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #2;
    endtask

    // Waits for done or error, or gives up after the given cycles.
    task automatic wait_end(input int u, input int cycles, input int done_count);
        for (int i = 0; i < cycles; i++) begin
            @(posedge clk);
            #2;
            if (done_pulses[u] != done_count || error[u])
                break;
        end
    endtask

    task automatic pulse_start(input int u);
        @(posedge clk);
        #2;
        start[u] = 1'b1;
        @(posedge clk);
        #2;
        start[u] = 1'b0;
    endtask

    task automatic power_up(input int u, input string label);
        int enable_cycle;
        en[u] = 1'b1;
        @(posedge clk);
        #1;
        check(ldo_en[u] && ring_en[u], $sformatf("%s: ldo_en and ring_en rise on the first edge", label));
        enable_cycle = cycle;
        wait_cycles(READY_CYCLES - 1);
        check(!ready[u], $sformatf("%s: ready still low %0d cycles after ldo_en", label, READY_CYCLES - 1));
        @(posedge clk);
        #1;
        check(ready[u] && cycle - enable_cycle == READY_CYCLES,
              $sformatf("%s: ready rises %0d cycles after ldo_en (%0d)", label, READY_CYCLES,
                        cycle - enable_cycle));
        #1;
    endtask

    // One conversion from a start pulse, with the expected raw code and temp.
    task automatic convert(input int u, input logic [12:0] code, input real window,
                           input logic signed [8:0] expected, input string label);
        int dones;
        int clrs;
        realtime started;
        realtime limit;
        next_raw[u] = code;
        window_ns[u] = window;
        dones = done_pulses[u];
        clrs = clr_pulses[u];
        @(posedge clk);
        #2;
        start[u] = 1'b1;
        started = $realtime;
        @(posedge clk);
        #2;
        start[u] = 1'b0;
        wait_end(u, 3 * TIMEOUT_CYCLES, dones);
        limit = 8 * CLOCK_NS + (window_closed[u] - window_open[u]);
        check(done_pulses[u] == dones + 1 && !error[u], $sformatf("%s: one done, no error", label));
        check(clr_pulses[u] == clrs + 1, $sformatf("%s: one clr pulse", label));
        check(raw[u] == code, $sformatf("%s: raw %0d, expected %0d", label, raw[u], code));
        check($signed(temp[u]) == expected,
              $sformatf("%s: temp %0d, expected %0d", label, $signed(temp[u]), expected));
        check(done_time[u] - started <= limit,
              $sformatf("%s: start to done %0.1f ns, limit %0.1f ns", label, done_time[u] - started, limit));
        wait_cycles(1);
        check(!done[u] && !busy[u] && !arm[u], $sformatf("%s: done one cycle, busy and arm low", label));
    endtask

    // SEQUENCES

    task automatic reset_and_power_up;
        rst_n = '1;
        en = '0;
        start = '0;
        for (int u = 0; u < UNITS; u++) begin
            trim_offset[u] = 14'd4000;     // with gain 512, raw 1000 + 2 t reads t
            trim_gain[u] = 11'd512;
            trim_curve[u] = 10'sd0;
            window_ns[u] = WINDOW_NS;
            next_raw[u] = 13'd1000;
        end
        #1;
        rst_n = '0;
        wait_cycles(3);
        monitoring = 1'b1;
        check({ready, busy, done, error, temp, raw, ldo_en, ring_en, clr, arm} === '0, "all outputs low in reset");
        rst_n = '1;
        wait_cycles(5);
        check(ldo_en == '0 && ring_en == '0 && ready == '0, "ldo_en, ring_en and ready low while en is low");

        // A start before ready is never taken.
        fork
            power_up(0, "power-up");
            begin
                wait_cycles(50);
                start[0] = 1'b1;
                wait_cycles(20);
                start[0] = 1'b0;
            end
            begin
                en[1] = 1'b1;
                en[2] = 1'b1;
            end
        join
        check(busy_not_ready[0] == 0 && clr_pulses[0] == 0, "start ignored while ready is low");
        check(done_pulses[0] == 0, "stop high at power-up gives no done");
        wait_cycles(5);
        check(ready == '1, "every unit ready");
    endtask

    task automatic first_conversion;
        check(stop[0] === 1'b1, "stop still high from power-up before the first start");
        convert(0, 13'd1050, WINDOW_NS, 9'sd25, "first conversion");
        check(arm_early[0] == 0 && clr_long[0] == 0, "first conversion: clr one cycle, then arm");
    endtask

    task automatic start_held;
        int dones;
        int clrs;
        logic [12:0] codes [3];
        logic signed [8:0] temps [3];
        codes = '{13'd1100, 13'd1200, 13'd1234};
        temps = '{9'sd50, 9'sd100, 9'sd117};
        dones = done_pulses[0];
        clrs = clr_pulses[0];
        next_raw[0] = codes[0];
        @(posedge clk);
        #2;
        start[0] = 1'b1;
        for (int k = 0; k < 3; k++) begin
            wait_end(0, 3 * TIMEOUT_CYCLES, dones + k);
            check(done_pulses[0] == dones + k + 1, $sformatf("start held: done %0d", k + 1));
            check(raw[0] == codes[k], $sformatf("start held: raw %0d of conversion %0d, expected %0d",
                                                raw[0], k + 1, codes[k]));
            check($signed(temp[0]) == temps[k], $sformatf("start held: temp %0d of conversion %0d",
                                                          $signed(temp[0]), k + 1));
            if (k < 2)
                next_raw[0] = codes[k + 1];
            else
                start[0] = 1'b0;
        end
        wait_cycles(2 * TIMEOUT_CYCLES);
        check(done_pulses[0] == dones + 3 && clr_pulses[0] == clrs + 3,
              $sformatf("start held: %0d done and %0d clr pulses, expected 3 of each",
                        done_pulses[0] - dones, clr_pulses[0] - clrs));
        check(done_long[0] == 0 && clr_long[0] == 0 && arm_early[0] == 0 && !error[0],
              "start held: single-cycle done and clr, no error");
    endtask

    task automatic start_while_busy;
        int clrs;
        clrs = clr_pulses[0];
        fork
            convert(0, 13'd1020, WINDOW_NS, 9'sd10, "start while busy");
            begin
                wait_cycles(20);
                start[0] = 1'b1;
                wait_cycles(3);
                start[0] = 1'b0;
            end
        join
        check(clr_pulses[0] == clrs + 1, "start while busy: conversion not restarted");
    endtask

    task automatic timeout;
        int dones;
        int arm_rise;
        int error_cycle;
        never_close[0] = 1'b1;
        dones = done_pulses[0];
        pulse_start(0);
        wait_cycles(2);
        arm_rise = arm_cycle[0];
        error_cycle = 0;
        for (int i = 0; i < 2 * TIMEOUT_CYCLES && error_cycle == 0; i++) begin
            @(posedge clk);
            #1;
            if (error[0])
                error_cycle = cycle;
        end
        check(error_cycle - arm_rise == TIMEOUT_CYCLES,
              $sformatf("timeout: error %0d cycles after arm rose, expected %0d",
                        error_cycle - arm_rise, TIMEOUT_CYCLES));
        check(!busy[0] && !arm[0] && !clr[0] && done_pulses[0] == dones, "timeout: busy and arm low, no done");
        never_close[0] = 1'b0;
        wait_cycles(10);
        check(error[0], "timeout: error held while idle");
        @(posedge clk);
        #2;
        start[0] = 1'b1;
        @(posedge clk);
        #2;
        start[0] = 1'b0;
        check(!error[0] && busy[0], "timeout: error cleared by the next accepted start");
        wait_end(0, 3 * TIMEOUT_CYCLES, dones);
        check(done_pulses[0] == dones + 1 && !error[0], "timeout: the next conversion completes");
    endtask

    task automatic stuck_stop;
        int dones;
        stop_stuck[0] = 1'b1;
        next_raw[0] = 13'd1500;
        dones = done_pulses[0];
        check(stop[0], "stuck stop: stop high before start");
        pulse_start(0);
        wait_end(0, 3 * TIMEOUT_CYCLES, dones);
        check(error[0] && done_pulses[0] == dones && !busy[0],
              "stuck stop: a stop never low after clr ends in error, not done");
        stop_stuck[0] = 1'b0;
    endtask

    task automatic enable_dropped;
        int dones;
        dones = done_pulses[0];
        free_running[0] = 1'b1;
        next_raw[0] = 13'd1600;
        window_ns[0] = WINDOW_NS;
        pulse_start(0);
        #(400.0 + 7.0);
        en[0] = 1'b0;
        #0.2;
        check(!ldo_en[0] && !ring_en[0] && !ready[0], "en dropped: ldo_en, ring_en and ready fall at once");
        @(posedge clk);
        #1;
        check(error[0] && !busy[0] && !arm[0] && !clr[0], "en dropped: error set, busy and arm low");
        wait_cycles(2 * TIMEOUT_CYCLES);
        check(stop[0] && done_pulses[0] == dones, "en dropped: the late stop gives no done");
        free_running[0] = 1'b0;
        power_up(0, "en raised again");
        check(error[0], "en raised again: error held until a start");
        convert(0, 13'd1150, WINDOW_NS, 9'sd75, "after en dropped");
    endtask

    task automatic reset_dropped;
        int dones;
        dones = done_pulses[0];
        free_running[0] = 1'b1;
        next_raw[0] = 13'd1700;
        pulse_start(0);
        #(500.0 + 3.0);
        rst_n[0] = 1'b0;
        #0.2;
        check({ready[0], busy[0], done[0], error[0], ldo_en[0], ring_en[0], clr[0], arm[0]} == '0,
              "rst_n dropped: every control output low at once");
        wait_cycles(3);
        rst_n[0] = 1'b1;
        power_up(0, "after rst_n dropped");
        check(stop[0] && done_pulses[0] == dones && !error[0],
              "rst_n dropped: the late stop gives no done");
        free_running[0] = 1'b0;
        convert(0, 13'd1250, WINDOW_NS, 9'sd125, "after rst_n dropped");
    endtask

    // CURVE WORD AT BOTH ENDS
    // With offset 4000 and gain 512, raw 1000 + 2 t reads t. Word -512 adds
    // -512 * 5400 / 2^18 = -10.55 C at -20 C and -4.88 C at 125 C; word 511
    // adds +10.53 and +4.87 C. Both leave 25 and 100 C unchanged.

    task automatic curve_ends;
        logic [12:0] codes [4];
        logic signed [8:0] low_end [4];
        logic signed [8:0] high_end [4];
        codes = '{13'd960, 13'd1050, 13'd1200, 13'd1250};
        low_end = '{-9'sd31, 9'sd25, 9'sd100, 9'sd120};
        high_end = '{-9'sd9, 9'sd25, 9'sd100, 9'sd130};
        trim_curve[1] = -10'sd512;
        trim_curve[2] = 10'sd511;
        for (int k = 0; k < 4; k++) begin
            fork
                convert(1, codes[k], WINDOW_NS, low_end[k], $sformatf("curve word -512, raw %0d", codes[k]));
                convert(2, codes[k], WINDOW_NS, high_end[k], $sformatf("curve word 511, raw %0d", codes[k]));
            join
        end
        trim_curve[1] = 10'sd0;
        trim_curve[2] = 10'sd0;
        convert(1, 13'd960, WINDOW_NS, -9'sd20, "curve word 0 again, raw 960");
    endtask

    // CORRECTION VECTORS
    // Each row is converted by the next unit in turn, with its curve word.

    task automatic correction_vectors;
        string path;
        int file;
        int fields;
        int row;
        int word;
        int code;
        int offset;
        int gain;
        int expected;
        int unit_of_row;
        int low_end_rows;
        int high_end_rows;
        int zero_rows;
        if (!$value$plusargs("vectors=%s", path)) begin
            check(1'b0, "correction vectors: no +vectors=FILE given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            check(1'b0, $sformatf("correction vectors: cannot open %s", path));
            return;
        end
        row = 0;
        low_end_rows = 0;
        high_end_rows = 0;
        zero_rows = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d\n", word, code, offset, gain, expected);
            if (fields <= 0 && $feof(file))
                break;
            row++;
            if (fields != 5) begin
                check(1'b0, $sformatf("correction vectors: row %0d of %s is garbled", row, path));
                break;
            end
            if (word < -512 || word > 511) begin
                check(1'b0, $sformatf("correction vectors: row %0d has curve word %0d, outside 10 bits", row, word));
                continue;
            end
            low_end_rows += (word == -512);
            high_end_rows += (word == 511);
            zero_rows += (word == 0);
            unit_of_row = row % UNITS;
            trim_offset[unit_of_row] = offset[13:0];
            trim_gain[unit_of_row] = gain[10:0];
            trim_curve[unit_of_row] = word[9:0];
            convert(unit_of_row, code[12:0], 150.0 + 0.37 * (row % 53), expected[8:0],
                    $sformatf("vector %0d (curve word %0d, raw %0d, offset %0d, gain %0d)",
                              row, word, code, offset, gain));
        end
        $fclose(file);
        check(low_end_rows >= 26 && high_end_rows >= 26 && zero_rows >= 26 && row >= 8 * 26,
              $sformatf("correction vectors: %0d rows read, %0d with word -512, %0d with 511, %0d with 0",
                        row, low_end_rows, high_end_rows, zero_rows));
    endtask

    // RUN

    initial begin
        $timeformat(-9, 1, " ns", 0);
        reset_and_power_up;
        first_conversion;
        start_held;
        start_while_busy;
        timeout;
        stuck_stop;
        enable_dropped;
        reset_dropped;
        curve_ends;
        correction_vectors;

        for (int u = 0; u < UNITS; u++) begin
            check(done_long[u] == 0 && clr_long[u] == 0 && arm_early[u] == 0,
                  $sformatf("unit %0d: every done and clr one cycle, arm after clr", u));
            check(enables_apart[u] == 0, $sformatf("unit %0d: ldo_en and ring_en together", u));
            check(sync_kept[u] == 0, $sformatf("unit %0d: both stop synchroniser flops cleared by clr", u));
        end
        check(reset_unknowns == 0, "no unknown output after reset");

        if (failed > 0)
            $fatal(1, "%0d checks failed", failed);
        $finish(0);
    end

    // The closing lines follow whatever ends the run.
    final begin
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
