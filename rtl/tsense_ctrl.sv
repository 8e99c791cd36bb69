// Conversion control of the dual-ring temperature sensor.

`timescale 1ns / 1ps

module tsense_ctrl #(
    parameter int READY_CYCLES = 200,          // en to ready, rail and rings settling
    parameter int TIMEOUT_CYCLES = 100         // arm to an abandoned window
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               en,
    input  logic               start,
    input  logic        [13:0] trim_offset,
    input  logic        [10:0] trim_gain,
    input  logic signed [9:0]  trim_curve,     // curvature coefficient per C, times 2^18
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
    input  logic               stop,
    input  logic        [11:0] count,
    input  logic               ovf
);

    localparam int TIMER_MAX = (READY_CYCLES > TIMEOUT_CYCLES) ? READY_CYCLES : TIMEOUT_CYCLES;
    localparam int TIMER_BITS = $clog2(TIMER_MAX + 4);

    // The synchroniser is refilled with real samples of stop three gated
    // cycles after clr, so a stop still high from the previous window is
    // never taken as an edge.
    localparam int STOP_VALID_CYCLES = 3;

    logic                  powered;
    logic                  settled;
    logic                  gated_clk;
    logic                  gate_enable;
    logic [TIMER_BITS-1:0] timer;
    logic                  stop_meta;
    logic                  stop_sync;
    logic                  stop_last;
    logic                  stop_rise;
    logic                  waiting;
    logic                  timeout;
    logic                  accept;
    logic                  raw_valid;          // raw captured, linear reading next
    logic                  linear_valid;       // linear reading held, temp next
    logic signed [28:0]    linear;
    logic signed [8:0]     corrected;

    // POWER AND READY

    assign ldo_en = powered & en;
    assign ring_en = powered & en;
    assign ready = settled & en;

    // CLOCK GATE
    // Only the sequencer and the gate itself see clk while idle.

    assign gate_enable = busy | (en & ~settled);

    tsense_ctrl_clock_gate clock_gate (
        .clk(clk),
        .enable(gate_enable),
        .gated_clk(gated_clk)
    );

    // SEQUENCER

    assign accept = start & ready & ~busy;
    assign waiting = arm & ~raw_valid & ~linear_valid;
    assign stop_rise = waiting & stop_sync & ~stop_last & (timer >= TIMER_BITS'(STOP_VALID_CYCLES));
    assign timeout = waiting & ~stop_rise & (timer == TIMER_BITS'(TIMEOUT_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            powered <= 1'b0;
            settled <= 1'b0;
            busy <= 1'b0;
            clr <= 1'b0;
            arm <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            powered <= en;
            settled <= en & (settled | (powered & (timer == TIMER_BITS'(READY_CYCLES - 1))));
            done <= 1'b0;

            if (!busy) begin
                if (accept) begin
                    busy <= 1'b1;
                    clr <= 1'b1;
                    error <= 1'b0;
                end
            end else if (!en || timeout) begin
                busy <= 1'b0;
                clr <= 1'b0;
                arm <= 1'b0;
                error <= 1'b1;
            end else if (clr) begin
                clr <= 1'b0;
                arm <= 1'b1;
            end else if (linear_valid) begin
                busy <= 1'b0;
                arm <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // TIMER, STOP SYNCHRONISER AND CAPTURE

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            stop_meta <= 1'b0;
            stop_sync <= 1'b0;
            stop_last <= 1'b0;
            raw_valid <= 1'b0;
            linear_valid <= 1'b0;
            raw <= '0;
            linear <= '0;
            temp <= '0;
        end else begin
            if (!powered || clr)
                timer <= '0;
            else
                timer <= timer + 1'b1;

            if (clr) begin
                stop_meta <= 1'b0;
                stop_sync <= 1'b0;
                stop_last <= 1'b0;
            end else begin
                stop_meta <= stop;
                stop_sync <= stop_meta;
                stop_last <= stop_sync;
            end

            raw_valid <= 1'b0;
            linear_valid <= 1'b0;
            if (busy && en) begin
                if (stop_rise) begin
                    raw <= {ovf, count};
                    raw_valid <= 1'b1;
                end
                if (raw_valid) begin
                    linear <= linear_reading(raw, trim_offset, trim_gain);
                    linear_valid <= 1'b1;
                end
                if (linear_valid)
                    temp <= corrected;
            end
        end
    end

    // CORRECTION
    // The linear reading is t * 4096 and exact. The curvature term is
    // computed on t * 256, and the sum is rounded half up once at the end.

    function automatic logic signed [28:0] linear_reading(
        input logic [12:0] code,
        input logic [13:0] offset,
        input logic [10:0] gain
    );
        logic signed [16:0] difference;
        difference = $signed({2'b00, code, 2'b00}) - $signed({3'b000, offset});
        return difference * $signed({1'b0, gain});
    endfunction

    localparam logic signed [28:0] LINEAR_LOW = -29'sd1048576;   // -256 C
    localparam logic signed [28:0] LINEAR_HIGH = 29'sd1048576;   // 256 C

    logic               overflowed;
    logic signed [16:0] reading;
    logic signed [17:0] from_low_trim;
    logic signed [17:0] from_high_trim;
    logic signed [35:0] curvature_q16;
    logic signed [27:0] curvature_q8;
    logic signed [37:0] curve_q26;
    logic signed [23:0] curve;
    logic signed [31:0] sum;
    logic signed [19:0] rounded;

    assign overflowed = raw[12];

    always_comb begin
        reading = 17'(linear >>> 4);
        from_low_trim = 18'(reading) - 18'sd6400;      // (t - 25) * 256
        from_high_trim = 18'(reading) - 18'sd25600;    // (t - 100) * 256
        curvature_q16 = from_low_trim * from_high_trim;
        curvature_q8 = 28'(curvature_q16 >>> 8);
        curve_q26 = trim_curve * curvature_q8;
        curve = 24'(curve_q26 >>> 14);
        sum = 32'(linear) + 32'(curve);
        rounded = 20'((sum + 32'sd2048) >>> 12);

        // Readings outside the output range saturate before the curvature
        // term, which would otherwise fold them back into range.
        if (overflowed || linear >= LINEAR_HIGH)
            corrected = 9'sd255;
        else if (linear < LINEAR_LOW)
            corrected = -9'sd256;
        else if (rounded > 20'sd255)
            corrected = 9'sd255;
        else if (rounded < -20'sd256)
            corrected = -9'sd256;
        else
            corrected = 9'(rounded);
    end

endmodule

// Latch-based clock gate, transparent while clk is low.
module tsense_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
