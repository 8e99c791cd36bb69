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
    localparam int TIMER_STAGES = (TIMER_BITS + 1) / 2;

    // The synchroniser is refilled with real samples of stop three cycles
    // after clr, and is read for the first time as the timer's second stage
    // ticks, four cycles after clr. A stop already high then, still high from
    // the previous window or stuck, is held off for the whole conversion,
    // which then times out.
    localparam int STOP_VALID_CYCLES = 4;

    logic                  powered;
    logic                  settled;
    logic                  correcting;         // count captured, products under way
    logic [TIMER_BITS-1:0] timer;              // power-up, timeout, then correction step
    logic [2*TIMER_STAGES-1:0] timer_count;    // the stages' values in binary
    logic [TIMER_STAGES-1:0]   stage_clk;
    logic                  timer_clear;
    logic                  stop_meta;
    logic                  stop_sync;
    logic                  stop_held;          // stop was high as the synchroniser refilled
    logic                  stop_rise;
    logic                  waiting;
    logic                  timeout;
    logic                  accept;
    logic                  ready_step;
    logic                  linear_step;
    logic                  square_step;
    logic                  temp_step;

    // POWER AND READY

    assign ldo_en = powered & en;
    assign ring_en = powered & en;
    assign ready = settled & en;

    // SEQUENCER DECODE

    assign accept = start & ready & ~busy;
    assign waiting = arm & ~correcting;
    assign stop_rise = waiting & stop_sync & ~stop_held & (timer >= TIMER_BITS'(STOP_VALID_CYCLES));
    assign timeout = waiting & ~stop_rise & (timer == TIMER_BITS'(TIMEOUT_CYCLES - 1));
    assign ready_step = powered & ~settled & (timer == TIMER_BITS'(READY_CYCLES - 1));

    // The linear reading is taken from the count itself, which the core
    // holds from the window's close, in the cycle that captures raw.
    assign linear_step = stop_rise;
    assign square_step = correcting & (timer == TIMER_BITS'(0));
    assign temp_step = correcting & (timer == TIMER_BITS'(1));

    // CLOCK GATES
    // count_clk runs the synchroniser and the timer's first stage through
    // power-up and conversions, and each further stage of the timer runs on
    // every fourth edge of the one below. state_clk ticks only on edges where
    // a power or sequencer flop changes, so it is off through the window. The
    // capture gates hang off state_clk and each opens for its own step.

    logic count_clk;
    logic state_clk;
    logic capture_clk;                 // raw and the linear reading, on the synchronised stop
    logic square_clk;
    logic temp_clk;
    logic count_enable;
    logic state_enable;

    assign count_enable = busy | (en & ~settled);
    assign state_enable = (en ^ powered) | ready_step | accept | clr | done | stop_rise | timeout | correcting;

    tsense_ctrl_clock_gate count_gate (.clk(clk), .enable(count_enable), .gated_clk(count_clk));
    tsense_ctrl_clock_gate state_gate (.clk(clk), .enable(state_enable), .gated_clk(state_clk));
    tsense_ctrl_clock_gate capture_gate (.clk(state_clk), .enable(linear_step & en), .gated_clk(capture_clk));
    tsense_ctrl_clock_gate square_gate (.clk(state_clk), .enable(square_step & en), .gated_clk(square_clk));
    tsense_ctrl_clock_gate temp_gate (.clk(state_clk), .enable(temp_step & en), .gated_clk(temp_clk));

    // SEQUENCER

    always_ff @(posedge state_clk or negedge rst_n) begin
        if (!rst_n) begin
            powered <= 1'b0;
            settled <= 1'b0;
            busy <= 1'b0;
            clr <= 1'b0;
            arm <= 1'b0;
            correcting <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            powered <= en;
            settled <= en & (settled | ready_step);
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
                correcting <= 1'b0;
                error <= 1'b1;
            end else if (clr) begin
                clr <= 1'b0;
                arm <= 1'b1;
            end else if (stop_rise) begin
                correcting <= 1'b1;
            end else if (temp_step) begin
                busy <= 1'b0;
                arm <= 1'b0;
                correcting <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // TIMER AND STOP SYNCHRONISER
    // The timer counts in stages of two bits in Gray code, so one flop of a
    // stage toggles on each of its edges, and each stage is clocked through
    // its own gate on every fourth edge of the stage below. The stages above
    // the first then cost little, and every stage clears on timer_clear.

    assign timer = TIMER_BITS'(timer_count);
    assign timer_clear = !powered || clr || stop_rise;
    assign stage_clk[0] = count_clk;

    for (genvar stage = 0; stage < TIMER_STAGES; stage++) begin : timer_stage
        logic [1:0] code;
        logic [1:0] value;
        logic [1:0] next;
        assign value = {code[1], ^code};
        assign next = value + 1'b1;
        assign timer_count[2 * stage +: 2] = value;

        if (stage + 1 < TIMER_STAGES) begin : carry
            tsense_ctrl_clock_gate carry_gate (
                .clk(stage_clk[stage]),
                .enable(timer_clear | (&value)),
                .gated_clk(stage_clk[stage + 1])
            );
        end

        always_ff @(posedge stage_clk[stage] or negedge rst_n) begin
            if (!rst_n)
                code <= '0;
            else if (timer_clear)
                code <= '0;
            else
                code <= next ^ (next >> 1);
        end
    end

    // The second stage ticks on clr and as the timer leaves 3.
    always_ff @(posedge stage_clk[1] or negedge rst_n) begin
        if (!rst_n)
            stop_held <= 1'b0;
        else if (clr)
            stop_held <= 1'b0;
        else if (waiting && timer == TIMER_BITS'(STOP_VALID_CYCLES - 1))
            stop_held <= stop_sync;
    end

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            stop_meta <= 1'b0;
            stop_sync <= 1'b0;
        end else if (clr) begin
            stop_meta <= 1'b0;
            stop_sync <= 1'b0;
        end else begin
            stop_meta <= stop;
            stop_sync <= stop_meta;
        end
    end

    // CORRECTION
    // One multiplier, one product a cycle, with t in C:
    //   linear_step  (4 count - trim_offset) trim_gain, which is t * 4096, exact
    //   square_step  square = round(u / 16), u = (t - 25)(t - 100) = t (t - 125) + 2500
    //   temp_step    temp = floor((trim_curve square + 2^14 t + 8192) / 2^14)
    // linear keeps t floored to 1/128 C. With a zero curve word that gives
    // exactly the rounding of the exact product, because 1/2 is a whole
    // number of steps, and otherwise it moves the sum by less than 1/128 C.
    // The square takes t floored to 1/64 C and t - 125 rounded to 1/4 C,
    // which moves u by up to 381 / 64 + 256 / 8 C^2, and rounding u to
    // 16 C^2 adds 8 C^2. At |c2| = 2^-9 the sum before rounding stays within
    // 0.1 C of the exact formula.

    localparam logic signed [16:0] FROM_125 = 17'sd15984;      // (125 - 1/8) * 128
    localparam logic        [25:0] SQUARE_OFFSET = 26'd642048; // 2500 * 256 + 2048

    logic signed [15:0] linear;                // t * 128
    logic               saturated;             // overflow, or t outside -256 to 256 C
    logic signed [13:0] square;                // u / 16
    logic signed [14:0] difference;
    logic signed [16:0] below_125;
    logic               temp_operands;
    logic signed [14:0] factor_a;
    logic signed [11:0] factor_b;
    logic        [25:0] addend;
    logic signed [25:0] product;
    logic signed [11:0] rounded;
    logic signed [8:0]  corrected;
    logic               saturated_high;

    assign difference = $signed({1'b0, count, 2'b00}) - $signed({1'b0, trim_offset});
    assign below_125 = 17'(linear) - FROM_125;

    // Outside the linear and square steps the multiplier keeps the temp
    // step's operands, which stay still from one correction to the next, so
    // a new count moves no node of it before the linear step.
    assign temp_operands = ~linear_step & ~square_step;
    assign factor_a = ({15{linear_step}} & difference)
                    | ({15{square_step}} & linear[15:1])
                    | ({15{temp_operands}} & 15'(square));
    assign factor_b = ({12{linear_step}} & {1'b0, trim_gain})
                    | ({12{square_step}} & 12'(below_125 >>> 5))
                    | ({12{temp_operands}} & 12'(trim_curve));
    assign addend = ({26{square_step}} & SQUARE_OFFSET)
                  | ({26{temp_operands}} & 26'($signed({linear, 7'b0000000})));

    // MULTIPLIER
    // Radix-4 Booth, written out so that its size does not depend on the
    // synthesis script. Each row's sign bit is inverted and the 2^15 that
    // this adds per row is taken off once.

    localparam int ROWS = 6;
    localparam logic [25:0] SIGN_FIX = -(26'h555 << 15);

    logic [12:0] recoded;
    logic [25:0] partial [ROWS + 1];
    logic [25:0] negations;

    assign recoded = {factor_b, 1'b0};
    assign partial[0] = addend;

    for (genvar j = 0; j < ROWS; j++) begin : booth_row
        logic [2:0]  digit;
        logic        one;
        logic        two;
        logic [15:0] multiple;
        logic [15:0] row_bits;
        assign digit = recoded[2 * j +: 3];
        assign one = digit[0] ^ digit[1];
        assign two = (digit == 3'b011) | (digit == 3'b100);
        assign multiple = one ? {factor_a[14], factor_a} : two ? {factor_a, 1'b0} : '0;
        assign row_bits = multiple ^ {16{digit[2]}};
        assign partial[j + 1] = partial[j] + (26'({~row_bits[15], row_bits[14:0]}) << (2 * j));
        assign negations[2 * j] = digit[2];
        assign negations[2 * j + 1] = 1'b0;
    end

    // The half that rounds temp takes a free place in the row of negations.
    assign negations[25:2 * ROWS] = 14'(temp_operands) << 1;
    assign product = $signed(partial[ROWS] + negations + SIGN_FIX);

    // SATURATION
    // Readings outside -256 to 256 C saturate before the curvature term,
    // which would otherwise fold them back into range. linear keeps the
    // product's sign for them.

    assign rounded = 12'(product >>> 14);
    assign saturated_high = raw[12] | ~linear[15];

    always_comb begin
        if (saturated)
            corrected = saturated_high ? 9'sd255 : -9'sd256;
        else if (rounded > 12'sd255)
            corrected = 9'sd255;
        else if (rounded < -12'sd256)
            corrected = -9'sd256;
        else
            corrected = 9'(rounded);
    end

    // CAPTURE

    always_ff @(posedge capture_clk or negedge rst_n) begin
        if (!rst_n) begin
            raw <= '0;
            linear <= '0;
            saturated <= 1'b0;
        end else begin
            raw <= {ovf, count};
            linear <= {product[25], product[19:5]};
            saturated <= ovf | (product[25:20] != {6{product[25]}});
        end
    end

    always_ff @(posedge square_clk or negedge rst_n) begin
        if (!rst_n)
            square <= '0;
        else
            square <= 14'(product >>> 12);
    end

    always_ff @(posedge temp_clk or negedge rst_n) begin
        if (!rst_n)
            temp <= '0;
        else
            temp <= corrected;
    end

endmodule

// Clock gate, the kit's integrated cell in the stock flow and a latch transparent while clk is low otherwise.
module tsense_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef OPENROAD_CLKGATE
    // flow/config.mk defines OPENROAD_CLKGATE, and the platform's
    // cells_clkgate.v maps it to sg13g2_lgcp_1, one cell where a latch and an
    // AND would take three, each switching every cycle.
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
