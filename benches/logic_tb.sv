// Self-checking testbench of tsense_ctrl around the real-number model of the core.

`timescale 1ns / 1ps

module logic_tb;

    localparam int READY_CYCLES = 200;
    localparam int TIMEOUT_CYCLES = 100;
    localparam real CONVERSION_LIMIT_NS = 2000.0;
    localparam real IBIAS_NOMINAL = 2e-6;
    localparam int RAW_LOW = 33;               // lower bound of untrimmed_raw_spread
    localparam int WAIT_CYCLES = 3 * TIMEOUT_CYCLES;
    localparam real WATCHDOG_NS = 2e6;

    // CLOCK

    real clock_ns;
    logic clk = 1'b0;
    int cycle = 0;

    initial begin
        int mhz;
        if (!$value$plusargs("clock_mhz=%d", mhz))
            mhz = 50;
        if (mhz < 25 || mhz > 50) begin
            $display("logic_tb: the clock must be 25 to 50 MHz, got %0d", mhz);
            $fatal(1);
        end
        clock_ns = 1000.0 / mhz;
        forever #(clock_ns / 2.0) clk = ~clk;
    end

    always @(posedge clk) cycle++;

    // CONTROL AND MODEL

    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic start = 1'b0;
    logic [13:0] trim_offset = 14'd2099;
    logic [10:0] trim_gain = 11'd844;
    logic signed [9:0] trim_curve = -10'sd145;

    wire ready;
    wire busy;
    wire done;
    wire error;
    wire signed [8:0] temp;
    wire [12:0] raw;
    wire ldo_en;
    wire ring_en;
    wire clr;
    wire arm;

    wire stop;
    wire [11:0] count;
    wire ovf;

    real vdd = 1.2;
    real vref = 0.89;
    real ibias = IBIAS_NOMINAL;
    real temp_c = 25.0;
    real c_phase = 0.5;

    logic ring_cut = 1'b0;                     // holds the model's ring_en low
    logic substitute = 1'b0;                   // feeds code_override to the control
    logic [12:0] code_override = '0;
    wire core_ring_en = ring_en & ~ring_cut;
    wire [11:0] core_count = substitute ? code_override[11:0] : count;
    wire core_ovf = substitute ? code_override[12] : ovf;

    tsense_ctrl dut (
        .*,
        .count(core_count),
        .ovf(core_ovf)
    );

    tsense_model #(.SEED(7)) core (
        .VDD(vdd),
        .VSS(0.0),
        .VREF(vref),
        .IBIAS(ibias),
        .ldo_en(ldo_en),
        .ring_en(core_ring_en),
        .clr(clr),
        .arm(arm),
        .stop(stop),
        .count(count),
        .ovf(ovf),
        .temp_c(temp_c),
        .c_phase(c_phase)
    );

    // CHECKS

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endtask

    // WINDOW CODES
    // The code that the core presents when its stop rises, and whether that
    // happened after the last clr. Stop held high at power-up is no window.

    bit stop_held = 1'b0;
    logic [12:0] window_code = 'x;
    bit window_fresh = 1'b0;
    int windows = 0;

    always @(posedge clr)
        window_fresh = 1'b0;

    always @(posedge stop)
        if (!stop_held) begin
            window_code = {core_ovf, core_count};
            window_fresh = 1'b1;
            windows++;
        end

    // PORT MONITOR
    // Sampled 1 ns after each rising edge, against the inputs and outputs
    // that the edge saw.

    int done_pulses = 0;
    int clr_pulses = 0;
    int long_done = 0;
    int long_clr = 0;
    int arm_out_of_step = 0;
    int busy_out_of_step = 0;
    int busy_not_ready = 0;
    int enables_apart = 0;
    int synchroniser_kept = 0;
    realtime synchroniser_first;
    realtime accept_time;
    realtime done_time;
    int accept_cycle;
    int done_cycle;

    always @(posedge clk) begin
        bit accepted;
        bit was_busy;
        bit was_done;
        bit was_clr;
        bit was_arm;
        accepted = start && ready && !busy && rst_n;
        was_busy = busy;
        was_done = done;
        was_clr = clr;
        was_arm = arm;
        #1;
        if (rst_n) begin
            if (accepted) begin
                accept_time = $realtime - 1.0;
                accept_cycle = cycle;
                if (!busy || !clr)
                    busy_out_of_step++;
            end else if (busy && !was_busy) begin
                busy_out_of_step++;
            end
            if (done && !was_done) begin
                done_pulses++;
                done_time = $realtime - 1.0;
                done_cycle = cycle;
            end
            long_done += done && was_done;
            if (clr && !was_clr)
                clr_pulses++;
            long_clr += clr && was_clr;
            if (arm && !was_arm && !was_clr)
                arm_out_of_step++;
            if (was_clr && busy && en && !arm)
                arm_out_of_step++;

            // clr clears both synchroniser flops on its edge. The flops are
            // probed because the control's three-cycle wait after clr hides
            // a flop left set from the ports.
            if (was_clr && (dut.stop_meta !== 1'b0 || dut.stop_sync !== 1'b0)) begin
                if (synchroniser_kept == 0)
                    synchroniser_first = $realtime - 1.0;
                synchroniser_kept++;
            end

            if ((busy || clr || arm) && !ready)
                busy_not_ready++;
        end
        if (ldo_en !== ring_en)
            enables_apart++;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("logic_tb: watchdog at %0t, the run is stuck", $realtime);
        $fatal(1);
    end

    // EXPECTED TEMP
    // The control's integer cuts, written out here with divisions that floor:
    // the product (4 raw - trim_offset) trim_gain is t * 4096, the sum keeps t
    // to 1/128 C, u = (t - 25)(t - 100) = t (t - 125) + 2500 takes t to 1/64 C
    // and t - 125 rounded to 1/4 C and is rounded to 16 C^2, and the sum is
    // rounded half up in steps of 2^-14 C. A reading outside -256 to 256 C
    // saturates in its own direction before the curvature term, which would
    // fold it back. The cut result must also round the exact real formula,
    // to within CUT_LIMIT before rounding when the curve word is not zero
    // and exactly when it is.

    localparam real CUT_LIMIT = 0.1;

    function automatic longint floor_div(input longint numerator, input longint denominator);
        longint quotient;
        quotient = numerator / denominator;
        if (quotient * denominator > numerator)
            quotient--;
        return quotient;
    endfunction

    function automatic int clamp(input longint value);
        return (value > 255) ? 255 : (value < -256) ? -256 : int'(value);
    endfunction

    task automatic expected_temp(input logic [12:0] code, input int offset, input int gain, input int curve,
                                 output int cut, output int low, output int high);
        longint product;
        longint reading;
        longint fine;
        longint coarse;
        longint square;
        real t;
        real exact;
        real margin;
        if (code[12]) begin
            cut = 255;
            low = 255;
            high = 255;
            return;
        end
        product = (4 * longint'(code) - offset) * gain;
        if (product >= 1048576 || product < -1048576) begin
            cut = (product >= 0) ? 255 : -256;
            low = cut;
            high = cut;
            return;
        end
        reading = floor_div(product, 32);
        fine = floor_div(product, 64);
        coarse = floor_div(product - 512000 + 512, 1024);
        square = floor_div(fine * coarse + 2500 * 256 + 2048, 4096);
        cut = clamp(floor_div(curve * square + 128 * reading + 8192, 16384));

        t = product / 4096.0;
        exact = t + curve / 262144.0 * (t - 25.0) * (t - 100.0);
        margin = (curve == 0) ? 0.0 : CUT_LIMIT;
        low = clamp(longint'($floor(exact + 0.5 - margin)));
        high = clamp(longint'($floor(exact + 0.5 + margin)));
    endtask

    // COVERAGE OF THE CORRECTION

    int saturated_high = 0;
    int saturated_low = 0;
    int curved_at_ends = 0;                    // readings within 1 C of either end, through the curve
    int overflowed = 0;
    int judged = 0;
    int either_way = 0;                        // within CUT_LIMIT of a rounding step

    task automatic judge(input string label);
        int cut;
        int low;
        int high;
        real t;
        string words;
        t = (4.0 * raw - trim_offset) * trim_gain / 4096.0;
        words = $sformatf("offset %0d, gain %0d, curve %0d", trim_offset, trim_gain, trim_curve);
        expected_temp(raw, trim_offset, trim_gain, trim_curve, cut, low, high);
        judged++;
        either_way += (low != high);
        check($signed(temp) == cut, $sformatf("%s: temp %0d from raw %0d with %s, expected %0d",
                                               label, $signed(temp), raw, words, cut));
        check(cut >= low && cut <= high,
              $sformatf("%s: the cuts give %0d from raw %0d with %s, the exact formula %0d to %0d",
                        label, cut, raw, words, low, high));
        saturated_high += (low == 255 && !raw[12]);
        saturated_low += (high == -256);
        overflowed += raw[12];
        curved_at_ends += (trim_curve != 0 && !raw[12] && t >= -256.0 && t < 256.0 && (t < -255.0 || t >= 255.0));
    endtask

    // CONVERSIONS

    task automatic cycles(input int number);
        repeat (number) @(negedge clk);
    endtask

    // Waits at falling edges for done or error, at most WAIT_CYCLES.
    task automatic wait_end(input int dones);
        for (int i = 0; i < WAIT_CYCLES; i++) begin
            @(negedge clk);
            if (done_pulses != dones || error)
                break;
        end
    endtask

    task automatic check_result(input string label, input int dones, input int clrs);
        real conversion_ns;
        check(done_pulses == dones + 1 && !error, $sformatf("%s: one done and no error", label));
        check(clr_pulses == clrs + 1, $sformatf("%s: one clr pulse", label));
        check(window_fresh && raw === window_code,
              $sformatf("%s: raw %0d, the window presented %0d%s", label, raw, window_code,
                        window_fresh ? "" : " before the last clr"));
        check(raw[12] || raw >= RAW_LOW, $sformatf("%s: raw %0d is no counted code", label, raw));
        conversion_ns = done_time - accept_time + clock_ns;
        check(conversion_ns < CONVERSION_LIMIT_NS,
              $sformatf("%s: start to done %0.1f ns, limit %0.1f ns", label, conversion_ns, CONVERSION_LIMIT_NS));
        judge(label);
    endtask

    // start high for one cycle
    task automatic start_pulse;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic convert(input string label);
        int dones;
        int clrs;
        dones = done_pulses;
        clrs = clr_pulses;
        start_pulse();
        check(busy && accept_cycle == cycle, $sformatf("%s: start taken on its first edge", label));
        wait_end(dones);
        check_result(label, dones, clrs);
        @(negedge clk);
        check(!done && !busy && !arm && !clr, $sformatf("%s: done one cycle, then idle", label));
    endtask

    task automatic set_words(input int offset, input int gain, input int curve);
        trim_offset = 14'(offset);
        trim_gain = 11'(gain);
        trim_curve = 10'(curve);
    endtask

    task automatic power_up(input string label);
        int enabled;
        int ignored;
        @(negedge clk);
        en = 1'b1;
        @(posedge clk);
        #1;
        check(ldo_en && ring_en && !ready, $sformatf("%s: ldo_en and ring_en on the first edge, ready low", label));
        enabled = cycle;

        // A start before ready is never taken.
        ignored = clr_pulses;
        cycles(20);
        start = 1'b1;
        cycles(30);
        start = 1'b0;
        check(clr_pulses == ignored && !busy, $sformatf("%s: start ignored before ready", label));

        while (!ready && cycle - enabled < 2 * READY_CYCLES)
            @(posedge clk) #1;
        check(ready && cycle - enabled == READY_CYCLES,
              $sformatf("%s: ready %0d cycles after ldo_en, expected %0d", label, cycle - enabled, READY_CYCLES));
    endtask

    // WORD SETS
    // Fixed sets at the ends of each word's range, and sets placed on the
    // saturation and rounding steps from the raw code just read at the same
    // temperature and C phase. With gain 1024 the reading is (4 raw - offset) / 4 C.

    localparam int FIXED_SETS = 13;
    localparam int PLACED_SETS = 9;

    task automatic fixed_set(input int index, output int offset, output int gain, output int curve);
        case (index)
            0: {offset, gain, curve} = {32'sd2099, 32'sd844, -32'sd145};
            1: {offset, gain, curve} = {32'sd2099, 32'sd844, -32'sd512};
            2: {offset, gain, curve} = {32'sd2099, 32'sd844, 32'sd511};
            3: {offset, gain, curve} = {32'sd2099, 32'sd2047, -32'sd145};
            4: {offset, gain, curve} = {32'sd2099, 32'sd0, -32'sd512};
            5: {offset, gain, curve} = {32'sd2099, 32'sd1, 32'sd511};
            6: {offset, gain, curve} = {32'sd0, 32'sd844, 32'sd0};
            7: {offset, gain, curve} = {32'sd0, 32'sd2047, -32'sd512};
            8: {offset, gain, curve} = {32'sd16383, 32'sd844, 32'sd511};
            9: {offset, gain, curve} = {32'sd16383, 32'sd2047, -32'sd145};
            10: {offset, gain, curve} = {32'sd2002, 32'sd846, -32'sd152};
            11: {offset, gain, curve} = {32'sd1545, 32'sd994, -32'sd206};
            default: {offset, gain, curve} = {32'sd2517, 32'sd731, -32'sd109};
        endcase
    endtask

    task automatic placed_set(input int index, input int code, output int offset, output int curve);
        case (index)
            0: offset = 4 * code - 1024;       // 256 C
            1: offset = 4 * code - 1023;       // 255.75 C
            2: offset = 4 * code - 1022;       // 255.5 C
            3: offset = 4 * code - 1021;       // 255.25 C
            4: offset = 4 * code + 1024;       // -256 C
            5: offset = 4 * code + 1025;       // -256.25 C
            6: offset = 4 * code + 1022;       // -255.5 C
            7: offset = 4 * code + 1023;       // -255.75 C
            default: offset = 4 * code - 102;  // 25.5 C
        endcase
        case (index)
            0, 1: curve = -512;
            4, 5: curve = 511;
            default: curve = 0;
        endcase
        offset = (offset < 0) ? 0 : (offset > 16383) ? 16383 : offset;
    endtask

    task automatic temperature_sweep;
        real temperatures [5];
        int offset;
        int gain;
        int curve;
        int reference;
        logic [12:0] codes [5];
        temperatures = '{-20.0, 25.0, 60.0, 100.0, 125.0};
        for (int k = 0; k < 5; k++) begin
            temp_c = temperatures[k];

            c_phase = 0.5;
            fixed_set(0, offset, gain, curve);
            set_words(offset, gain, curve);
            convert($sformatf("%0.0f C, nominal words, C phase 0.5", temp_c));
            codes[k] = raw;
            reference = raw;
            for (int n = 0; n < PLACED_SETS; n++) begin
                placed_set(n, reference, offset, curve);
                set_words(offset, 1024, curve);
                convert($sformatf("%0.0f C, placed set %0d", temp_c, n));
                check(raw == reference, $sformatf("%0.0f C, placed set %0d: raw %0d at the same C phase, first read %0d",
                                                  temp_c, n, raw, reference));
            end

            c_phase = -1.0;
            for (int n = 0; n < FIXED_SETS; n++) begin
                fixed_set(n, offset, gain, curve);
                set_words(offset, gain, curve);
                convert($sformatf("%0.0f C, fixed set %0d", temp_c, n));
            end
        end
        for (int k = 1; k < 5; k++)
            check(codes[k] > codes[k - 1], $sformatf("raw %0d at %0.0f C above raw %0d at %0.0f C",
                                                    codes[k], temperatures[k], codes[k - 1], temperatures[k - 1]));
        fixed_set(0, offset, gain, curve);
        set_words(offset, gain, curve);
        temp_c = 25.0;
        c_phase = -1.0;
    endtask

    // OVERFLOW
    // The model's counter cannot reach 4096, so the code at the control's
    // input is replaced for these two conversions.

    task automatic overflow;
        substitute = 1'b1;
        code_override = 13'h1000;
        convert("overflow, code 4096");
        set_words(2099, 0, -512);
        code_override = 13'h1fff;
        convert("overflow, code 8191, gain word 0");
        substitute = 1'b0;
        set_words(2099, 844, -145);
    endtask

    // START HELD HIGH
    // Three conversions at rising temperatures, each with a fresh code from
    // its own window and none from the cleared counter.

    task automatic start_held;
        real temperatures [3];
        logic [12:0] codes [3];
        int dones;
        int clrs;
        int previous_done;
        temperatures = '{-20.0, 60.0, 125.0};
        temp_c = temperatures[0];
        dones = done_pulses;
        clrs = clr_pulses;
        @(negedge clk);
        start = 1'b1;
        for (int k = 0; k < 3; k++) begin
            wait_end(dones + k);
            check_result($sformatf("start held, conversion %0d", k + 1), dones + k, clrs + k);
            codes[k] = raw;
            if (k > 0)
                check(accept_cycle == previous_done + 1,
                      $sformatf("start held: conversion %0d taken %0d cycles after done", k + 1,
                                accept_cycle - previous_done));
            previous_done = done_cycle;
            if (k < 2)
                temp_c = temperatures[k + 1];
            else
                start = 1'b0;
        end
        check(codes[0] < codes[1] && codes[1] < codes[2],
              $sformatf("start held: raw %0d, %0d and %0d rise with temperature", codes[0], codes[1], codes[2]));
        cycles(2 * TIMEOUT_CYCLES);
        check(done_pulses == dones + 3 && clr_pulses == clrs + 3 && !busy && !error,
              $sformatf("start held: %0d conversions after start fell, expected 3", done_pulses - dones));
        temp_c = 25.0;
    endtask

    // A start while busy does not restart the conversion.
    task automatic start_while_busy;
        fork
            convert("start while busy");
            begin
                cycles(10);
                start = 1'b1;
                cycles(5);
                start = 1'b0;
            end
        join
    endtask

    // STOP HIGH AT POWER-UP
    // The core's stop is held high from before reset until the first clr.

    task automatic reset_and_power_up;
        stop_held = 1'b1;
        force stop = 1'b1;
        #1;
        rst_n = 1'b0;
        cycles(3);
        check({ready, busy, done, error, temp, raw, ldo_en, ring_en, clr, arm} === '0,
              "reset: every output low");
        rst_n = 1'b1;
        cycles(5);
        check(!ldo_en && !ring_en && !ready && !busy, "en low: ldo_en, ring_en, ready and busy low");
        power_up("power-up with stop high");
        check(done_pulses == 0 && !error && stop === 1'b1, "stop high at power-up: no done and no error");
        fork
            begin
                for (int i = 0; i < WAIT_CYCLES && !clr; i++)
                    @(posedge clk or posedge clr);
                release stop;
                stop_held = 1'b0;
            end
            convert("first conversion after stop high");
        join
    endtask

    // RST_N DROPPED MID-WINDOW
    // The window stays open with the rings off and closes after the next
    // power-up, while the control is idle.

    task automatic reset_dropped;
        int dones;
        dones = done_pulses;
        start_pulse();
        #(400.0);
        rst_n = 1'b0;
        #0.2;
        check({ready, busy, done, error, temp, raw, ldo_en, ring_en, clr, arm} === '0,
              "rst_n dropped mid-window: every output low at once");
        cycles(3);
        rst_n = 1'b1;
        en = 1'b0;
        cycles(2);
        power_up("power-up after rst_n dropped");
        check(done_pulses == dones && !error && !busy, "rst_n dropped: the late window gives no done or error");
        convert("after rst_n dropped");
    endtask

    // EN DROPPED MID-WINDOW

    task automatic enable_dropped;
        int dones;
        dones = done_pulses;
        start_pulse();

        // en falls 5 ns away from any clock edge at both clocks, so which
        // edge sees it first does not hang on the simulator's event order.
        #(300.0 + 5.0);
        en = 1'b0;
        #0.2;
        check(!ldo_en && !ring_en && !ready, "en dropped mid-window: ldo_en, ring_en and ready low at once");
        @(posedge clk);
        #1;
        check(error && !busy && !arm && !clr, "en dropped mid-window: error set, busy and arm low on the next edge");
        cycles(20);
        power_up("power-up after en dropped");
        check(error && done_pulses == dones, "en dropped: error held until the next start, no done");
        convert("after en dropped");
    endtask

    // RING STOPPED MID-WINDOW
    // The window never closes, so the control gives up TIMEOUT_CYCLES after
    // arm rose.

    task automatic ring_stopped(input bit by_bias);
        string label;
        int dones;
        int armed;
        label = by_bias ? "IBIAS removed mid-window" : "ring_en of the core low mid-window";
        dones = done_pulses;
        start_pulse();
        for (int i = 0; i < WAIT_CYCLES && !arm; i++)
            @(posedge clk or posedge arm);
        armed = cycle;
        #(300.0);
        if (by_bias)
            ibias = 0.0;
        else
            ring_cut = 1'b1;
        while (!error && busy && cycle - armed < 2 * TIMEOUT_CYCLES)
            @(posedge clk) #1;
        check(error && !busy && !arm && done_pulses == dones,
              $sformatf("%s: error and busy low, no done", label));
        check(cycle - armed == TIMEOUT_CYCLES,
              $sformatf("%s: error %0d cycles after arm, expected %0d", label, cycle - armed, TIMEOUT_CYCLES));
        cycles(10);
        ibias = IBIAS_NOMINAL;
        ring_cut = 1'b0;
        cycles(10);
        check(error && ready, $sformatf("%s: error held, still ready", label));
        convert($sformatf("after %s", label));
    endtask

    // RUN

    initial begin
        int clock_mhz;
        $timeformat(-9, 1, " ns", 0);
        #0;
        reset_and_power_up;
        temperature_sweep;
        overflow;
        start_held;
        start_while_busy;
        reset_dropped;
        enable_dropped;
        ring_stopped(1'b1);
        ring_stopped(1'b0);

        check(long_done == 0 && long_clr == 0, $sformatf("%0d done and %0d clr pulses longer than one cycle",
                                                         long_done, long_clr));
        check(arm_out_of_step == 0, $sformatf("%0d times arm did not follow clr", arm_out_of_step));
        check(busy_out_of_step == 0, $sformatf("%0d times busy did not follow an accepted start", busy_out_of_step));
        check(busy_not_ready == 0, $sformatf("%0d cycles busy, clr or arm without ready", busy_not_ready));
        check(enables_apart == 0, $sformatf("%0d cycles with ldo_en and ring_en apart", enables_apart));
        check(synchroniser_kept == 0, $sformatf("%0d clr pulses left the stop synchroniser set, the first at %0t",
                                                synchroniser_kept, synchroniser_first));
        check(saturated_high > 0 && saturated_low > 0 && curved_at_ends > 0 && overflowed == 2,
              $sformatf("coverage: %0d high and %0d low saturated, %0d near the ends through the curve, %0d overflowed",
                        saturated_high, saturated_low, curved_at_ends, overflowed));

        clock_mhz = int'(1000.0 / clock_ns);
        $display("%0d conversions judged, %0d of them within %0.2f C of a rounding step, %0d windows, clock %0d MHz",
                 judged, either_way, CUT_LIMIT, windows, clock_mhz);
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
