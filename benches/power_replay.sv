// Replays a trace of the control's inputs on its routed netlist and dumps the netlist's nets over one interval.

`timescale 1ns / 1ps

module power_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        start = 1'b0;
    logic [13:0] trim_offset = '0;
    logic [10:0] trim_gain = '0;
    logic [9:0]  trim_curve = '0;
    logic        stop = 1'b0;
    logic [11:0] count = '0;
    logic        ovf = 1'b0;
    wire         ready, busy, done, error, ldo_en, ring_en, clr, arm;
    wire  [8:0]  temp;
    wire  [12:0] raw;

    tsense_ctrl control (
        .clk, .rst_n, .en, .start, .trim_offset, .trim_gain, .trim_curve, .stop, .count, .ovf,
        .ready, .busy, .done, .error, .temp, .raw, .ldo_en, .ring_en, .clr, .arm
    );

    // SETTINGS
    // +events=PATH      input changes, "in PS clk rst_n en start offset gain
    //                   curve stop count ovf", in time order
    // +ready_ps=T       the RTL's ready edge in the trace
    // +period_ps=T, +high_ps=T   the trace's clock
    // +begin_ps=T, +end_ps=T     the interval to dump, in the trace's time
    // +vcd=PATH         the dump
    // +idle=N           instead, N idle cycles from two after the first done

    string events_path;
    string vcd_path;
    longint ready_ps, period_ps, high_ps, begin_ps, end_ps;
    int idle_cycles;
    longint shift_ps = -1;
    longint netlist_ready_ps = -1;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);     // the cast rounds
    endfunction

    task automatic wait_until(input longint time_ps);
        if (time_ps < now_ps())
            $fatal(1, "replay: event at %0d ps is in the past (%0d ps)", time_ps, now_ps());
        #((time_ps - now_ps()) / 1000.0);
        // A delay in ns may land 1 ps short.
        while (now_ps() < time_ps)
            #0.001;
    endtask

    function automatic longint setting(input string name);
        longint value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "replay: +%s is not given", name);
        return value;
    endfunction

    always @(posedge ready)
        if (netlist_ready_ps < 0)
            netlist_ready_ps = now_ps();

    // OUTPUTS
    // Lines start with REPLAY for benches/power.tcl.

    always @(posedge done)
        #0.001 $display("REPLAY done ps=%0d raw=%0d temp=%0d", now_ps() - 1, raw, $signed(temp));

    always @(posedge error)
        $display("REPLAY error ps=%0d", now_ps());

    // CLOCK
    // The trace's control may count fewer cycles to ready than the netlist,
    // so the clock runs on from the trace's ready edge until the netlist's,
    // and every later event is shifted by whole periods. After the first
    // done of an idle run the clock runs on alone.
    task automatic clock_cycle();
        #(high_ps / 1000.0) clk = 1'b0;
        #((period_ps - high_ps) / 1000.0) clk = 1'b1;
    endtask

    task automatic run_to_ready();
        int cycles = 0;
        forever begin
            #(period_ps / 4 / 1000.0);
            if (netlist_ready_ps >= 0)
                break;
            if (cycles++ > 100000)
                $fatal(1, "replay: the netlist raised no ready within %0d cycles", cycles);
            #((high_ps - period_ps / 4) / 1000.0) clk = 1'b0;
            #((period_ps - high_ps) / 1000.0) clk = 1'b1;
        end
        // ready follows its flop's clock to output delay, so the shift is
        // taken to the nearest whole period.
        shift_ps = (netlist_ready_ps - ready_ps + period_ps / 2) / period_ps * period_ps;
        if (netlist_ready_ps < ready_ps || netlist_ready_ps - ready_ps - shift_ps > period_ps / 4)
            $fatal(1, "replay: the netlist raised ready at %0d ps, the trace at %0d ps", netlist_ready_ps, ready_ps);
        $display("REPLAY shift ps=%0d", shift_ps);
    endtask

    // DUMP
    task automatic dump(input longint from_ps, input longint to_ps);
        wait_until(from_ps);
        $dumpfile(vcd_path);
        $dumpvars(2, control);
        wait_until(to_ps);
        $dumpflush;
        $display("REPLAY dumped from=%0d to=%0d", from_ps, now_ps());
        $finish;
    endtask

    logic idle = 1'b0;

    initial begin
        if (!$value$plusargs("events=%s", events_path))
            $fatal(1, "replay: +events is not given");
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "replay: +vcd is not given");
        ready_ps = setting("ready_ps");
        period_ps = setting("period_ps");
        high_ps = setting("high_ps");
        if (!$value$plusargs("idle=%d", idle_cycles))
            idle_cycles = 0;
        if (idle_cycles == 0) begin
            begin_ps = setting("begin_ps");
            end_ps = setting("end_ps");
            wait (shift_ps >= 0);
            dump(begin_ps + shift_ps, end_ps + shift_ps);
        end else begin
            // From the first done start is held low and the events end, and
            // the dump begins two cycles later: ready high, no conversion.
            @(posedge done);
            idle = 1'b1;
            start = 1'b0;
            fork
                forever clock_cycle();
            join_none
            repeat (2) @(posedge clk);
            dump(now_ps(), now_ps() + idle_cycles * period_ps);
        end
    end

    // EVENTS
    initial begin : replay
        int file;
        int status;
        longint time_ps;
        logic c, r, e, s, p, o;
        logic [13:0] offset;
        logic [10:0] gain;
        logic [9:0] curve;
        logic [11:0] code;

        #0;
        file = $fopen(events_path, "r");
        if (file == 0)
            $fatal(1, "replay: cannot read %s", events_path);
        forever begin
            status = $fscanf(file, "in %d %b %b %b %b %b %b %b %b %b %b\n",
                time_ps, c, r, e, s, offset, gain, curve, p, code, o);
            // The deck stops a little after the last traced edge, so the
            // events may end up to half a period before the interval.
            if (status == -1) begin
                if (idle_cycles == 0 && shift_ps >= 0 && end_ps + shift_ps - now_ps() < period_ps / 2)
                    disable replay;
                $fatal(1, "replay: the events ended before the interval");
            end
            if (status != 11)
                $fatal(1, "replay: unreadable line in %s", events_path);
            if (shift_ps < 0 && time_ps > ready_ps)
                run_to_ready();
            wait_until(time_ps + (shift_ps < 0 ? 0 : shift_ps));
            if (idle)
                disable replay;
            clk = c;
            rst_n = r;
            en = e;
            start = s;
            trim_offset = offset;
            trim_gain = gain;
            trim_curve = curve;
            stop = p;
            count = code;
            ovf = o;
        end
    end

endmodule
