// Bench wrapper that runs the product control unchanged and reports each conversion to the log.

`timescale 1ns / 1ps

module tsense_monitor #(
    parameter int READY_CYCLES = 200
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               en,
    input  logic               start,
    input  logic        [13:0] trim_offset,
    input  logic        [10:0] trim_gain,
    input  logic signed [9:0]  trim_curve,
    input  logic               stop,
    input  logic        [11:0] count,
    input  logic               ovf,
    output logic               ready,
    output logic               busy,
    output logic               done,
    output logic               error,
    output logic signed [8:0]  temp,
    output logic        [12:0] raw,
    output logic               ldo_en,
    output logic               ring_en,
    output logic               clr,
    output logic               arm,
    output logic               finished          // the run's last conversion is done
);

    tsense_ctrl #(.READY_CYCLES(READY_CYCLES)) control (
        .clk, .rst_n, .en, .start, .trim_offset, .trim_gain, .trim_curve, .stop, .count, .ovf,
        .ready, .busy, .done, .error, .temp, .raw, .ldo_en, .ring_en, .clr, .arm
    );

    // RUN LENGTH
    // +conversions=N raises finished at the N-th done, where the deck stops.

    int conversions;
    int dones = 0;

    initial begin
        if (!$value$plusargs("conversions=%d", conversions))
            conversions = 0;
        finished = 1'b0;
    end

    always @(posedge clk)
        if (done) begin
            dones = dones + 1;
            if (conversions > 0 && dones >= conversions)
                finished <= 1'b1;
        end

    // REPORTS
    // Lines start with TSENSE so that the bench scripts can find them.

    logic busy_last = 1'b0;
    logic error_last = 1'b0;
    logic ready_last = 1'b0;

    always @(posedge clk) begin
        busy_last <= busy;
        error_last <= error;
        ready_last <= ready;
        if (busy && !busy_last)
            $display("TSENSE accept t_ns=%0.3f", $realtime);
        if (error && !error_last)
            $display("TSENSE error t_ns=%0.3f", $realtime);
        if (ready && !ready_last)
            $display("TSENSE ready t_ns=%0.3f", $realtime);
    end

    // INPUT TRACE
    // With +trace every change of the control's inputs is written with its
    // time in ps to control_trace.txt in the run folder, and so are the edges
    // of ready, busy and finished and the outputs at each done, for the
    // replay on the routed netlist (benches/power.tcl). The file takes a fixed
    // name because ngspice reads a path after "=" in sim_args as an
    // expression and stops.

    localparam string TRACE_FILE = "control_trace.txt";
    int trace = 0;

    function automatic int picoseconds();
        return $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    task automatic trace_inputs();
        $fdisplay(trace, "in %0d %b %b %b %b %b %b %b %b %b %b", picoseconds(),
            clk, rst_n, en, start, trim_offset, trim_gain, trim_curve, stop, count, ovf);
    endtask

    // The inputs as ngspice set them at time 0 are written 1 ps later.
    initial
        if ($test$plusargs("trace")) begin
            trace = $fopen(TRACE_FILE, "w");
            if (trace == 0)
                $fatal(1, "tsense_monitor: cannot write %s", TRACE_FILE);
            #0.001 trace_inputs();
        end

    always @(clk, rst_n, en, start, trim_offset, trim_gain, trim_curve, stop, count, ovf)
        if (trace != 0)
            trace_inputs();

    always @(posedge ready)
        if (trace != 0)
            $fdisplay(trace, "ready %0d", picoseconds());

    always @(posedge busy)
        if (trace != 0)
            $fdisplay(trace, "accept %0d", picoseconds());

    always @(posedge finished)
        if (trace != 0) begin
            $fdisplay(trace, "finished %0d", picoseconds());
            $fflush(trace);
        end

    always @(posedge done)
        if (trace != 0)
            #0.001 $fdisplay(trace, "done %0d %0d %0d", picoseconds() - 1, raw, temp);

    // Reported as done rises, because a bench may end its run there. The
    // 1 ps wait lets temp, written on the same edge, settle first.
    always @(posedge done)
        #0.001 $display("TSENSE done t_ns=%0.3f raw=%0d temp=%0d", $realtime - 0.001, raw, temp);

endmodule
