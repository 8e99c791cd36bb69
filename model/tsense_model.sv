// Real-number model of tsense_core, built from the model bench's block runs.

`timescale 1ns / 1fs

module tsense_model #(
    parameter string PARAMS = "",              // written by benches/model.tcl; +model_params=FILE overrides
    parameter int    SEED = 1                  // C phases drawn when c_phase is negative
) (
    input  real         VDD,
    input  real         VSS,
    input  real         VREF,
    input  real         IBIAS,                 // A, sourced into the macro
    input  logic        ldo_en,
    input  logic        ring_en,
    input  logic        clr,
    input  logic        arm,
    output logic        stop,
    output logic [11:0] count,
    output logic        ovf,
    input  real         temp_c,                // die temperature
    input  real         c_phase                // C at the opening, half periods since it last rose, 0 to 2
);

    localparam int POINTS = 5;
    localparam real IBIAS_MIN = 1e-6;          // half the nominal bias, below which the OTA tail starves
    localparam real VDD_MIN = 1.0;             // the pass device leaves regulation below this
    localparam real SUPPLY_TAU_NS = 1000.0;    // splits VDD into its line and ripple parts
    localparam real STOP_DELAY_NS = 0.3;       // closing W edge to STOP

    // PARAMETERS
    // Scalars, and one value of each point parameter at each of the bench's
    // ring temperatures. The periods are held as their logarithms.

    typedef enum int {TEMP, LOG_TW, LOG_TC, C_DUTY, RAIL, RAIL_GAIN, TW_PER_V, TC_PER_V, LINE, RIPPLE} point_t;
    localparam int KINDS = 10;

    function automatic string point_name(input int kind);
        case (kind)
            TEMP:      return "temp_c";
            LOG_TW:    return "tw_ns";
            LOG_TC:    return "tc_ns";
            C_DUTY:    return "c_duty";
            RAIL:      return "rail_v";
            RAIL_GAIN: return "rail_gain";
            TW_PER_V:  return "tw_per_v";
            TC_PER_V:  return "tc_per_v";
            LINE:      return "line";
            default:   return "ripple";
        endcase
    endfunction

    real vref_nominal;
    real vdd_nominal;
    real point [KINDS][POINTS];
    real here [KINDS];                         // at temp_c
    bit parameters_read = 1'b0;

    function automatic void fail(input string message);
        $display("tsense_model: %s", message);
        $fatal(1);
    endfunction

    initial begin : read_parameters
        string path;
        string line;
        string name;
        int file;
        int index;
        int kind;
        int lines;
        real value;
        bit vref_seen;
        bit vdd_seen;
        bit seen [KINDS][POINTS];

        path = PARAMS;
        void'($value$plusargs("model_params=%s", path));
        if (path == "")
            fail("no parameter file; give +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("cannot read %s", path));

        lines = 0;
        while ($fgets(line, file)) begin
            lines++;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            if (name == "vref_v" || name == "vdd_v") begin
                if ($sscanf(line, "%s %f", name, value) != 2)
                    fail($sformatf("%s:%0d: no value of %s", path, lines, name));
                if (name == "vref_v") begin
                    vref_nominal = value;
                    vref_seen = 1'b1;
                end else begin
                    vdd_nominal = value;
                    vdd_seen = 1'b1;
                end
                continue;
            end
            kind = -1;
            for (int n = 0; n < KINDS; n++)
                if (name == point_name(n))
                    kind = n;
            if (kind < 0)
                fail($sformatf("%s:%0d: unknown parameter %s", path, lines, name));
            if ($sscanf(line, "%s %d %f", name, index, value) != 3 || index < 0 || index >= POINTS)
                fail($sformatf("%s:%0d: expected \"%s POINT VALUE\" with POINT 0 to %0d",
                    path, lines, name, POINTS - 1));
            if ((kind == LOG_TW || kind == LOG_TC) && value <= 0.0)
                fail($sformatf("%s:%0d: %s must be positive", path, lines, name));
            point[kind][index] = (kind == LOG_TW || kind == LOG_TC) ? $ln(value) : value;
            seen[kind][index] = 1'b1;
        end
        $fclose(file);

        if (!vref_seen || !vdd_seen)
            fail($sformatf("%s: vref_v and vdd_v are both needed", path));
        for (int n = 0; n < KINDS; n++)
            for (int k = 0; k < POINTS; k++)
                if (!seen[n][k])
                    fail($sformatf("%s: no %s for point %0d", path, point_name(n), k));
        for (int k = 1; k < POINTS; k++)
            if (point[TEMP][k] <= point[TEMP][k - 1])
                fail($sformatf("%s: the temperatures must rise", path));
        parameters_read = 1'b1;
        evaluate();
    end

    // TEMPERATURE
    // Each point parameter is the polynomial through its five points.

    function automatic real at_temperature(input point_t kind, input real t);
        real sum = 0.0;
        for (int k = 0; k < POINTS; k++) begin
            real term = point[kind][k];
            for (int j = 0; j < POINTS; j++)
                if (j != k)
                    term = term * (t - point[TEMP][j]) / (point[TEMP][k] - point[TEMP][j]);
            sum += term;
        end
        return sum;
    endfunction

    // The polynomials are evaluated once a temperature.

    function automatic void evaluate();
        for (int n = 0; n < KINDS; n++)
            here[n] = at_temperature(point_t'(n), temp_c);
    endfunction

    always @(temp_c)
        if (parameters_read)
            evaluate();

    // RING RAIL
    // VDD is split by a first-order filter into its slow part, which moves
    // the rail by the LDO's line sensitivity, and the rest, which passes
    // with the ripple gain at 10 MHz.

    real vdd_slow;
    realtime supply_time;
    logic regulating;

    assign regulating = ldo_en && (IBIAS >= IBIAS_MIN) && (VDD - VSS >= VDD_MIN);

    function automatic real rail_now();
        real supply = VDD - VSS;
        real elapsed = $realtime - supply_time;
        vdd_slow += (supply - vdd_slow) * (1.0 - $exp(-elapsed / SUPPLY_TAU_NS));
        supply_time = $realtime;
        return here[RAIL] + here[RAIL_GAIN] * (VREF - VSS - vref_nominal)
            + here[LINE] * (vdd_slow - vdd_nominal) + here[RIPPLE] * (supply - vdd_slow);
    endfunction

    // RING PERIODS
    // ln T = P(temp) + s(temp) (rail - rail(temp))

    function automatic real period_ns(input point_t logs, input point_t per_volt, input real v);
        return $exp(here[logs] + here[per_volt] * (v - here[RAIL]));
    endfunction

    // RINGS AND WINDOW
    // W is stepped a half period at a time. C is its phase in half periods
    // since it rose, carried from the opening by the mean of 2 / T_C over
    // each step. C rises at even phases and falls 2 c_duty later, and the
    // counter takes both edges.

    localparam int WINDOW_HALVES = 2 * 128;

    logic w = 1'b0;
    logic open_window = 1'b0;
    logic closed = 1'b0;
    int halves;
    real c_opening;
    real c_halves;
    real c_rate;                               // C half periods per ns
    int seed = SEED;

    initial
        void'($value$plusargs("model_seed=%d", seed));

    // The mean code over a uniform C phase, for the benches
    function automatic real expected_count();
        real v = rail_now();
        return WINDOW_HALVES * period_ns(LOG_TW, TW_PER_V, v) / period_ns(LOG_TC, TC_PER_V, v);
    endfunction

    function automatic real opening_phase();
        if (c_phase >= 0.0 && c_phase < 2.0)
            return c_phase;
        if (c_phase >= 2.0)
            fail($sformatf("C phase %f is outside 0 to 2", c_phase));
        return 2.0 * $unsigned($random(seed)) / 4294967296.0;
    endfunction

    function automatic longint edges_between(input real from, input real to);
        real fall = 2.0 * here[C_DUTY];
        return longint'($floor(to / 2.0) - $floor(from / 2.0)
            + $floor((to - fall) / 2.0) - $floor((from - fall) / 2.0));
    endfunction

    always begin : ring_w
        real v;
        real half_ns;
        real next_rate;

        if (!(ring_en && regulating)) begin
            wait (parameters_read && ring_en && regulating);
            vdd_slow = VDD - VSS;
            supply_time = $realtime;
        end
        v = rail_now();
        half_ns = period_ns(LOG_TW, TW_PER_V, v) / 2.0;
        c_rate = 2.0 / period_ns(LOG_TC, TC_PER_V, v);
        #(half_ns);

        if (!(ring_en && regulating)) begin
            w = 1'b0;
        end else begin
            w = ~w;
            v = rail_now();
            next_rate = 2.0 / period_ns(LOG_TC, TC_PER_V, v);
            if (open_window && !closed)
                c_halves += half_ns * (c_rate + next_rate) / 2.0;

            if (!w && !clr) begin
                if (open_window && !closed) begin
                    halves += 2;
                    if (halves >= WINDOW_HALVES)
                        close_window();
                end else if (!open_window && arm) begin
                    open_window = 1'b1;
                    halves = 0;
                    c_opening = opening_phase();
                    c_halves = c_opening;
                end
            end
        end
    end

    task automatic close_window();
        longint edges;
        edges = edges_between(c_opening, c_halves);
        count = 12'(edges);
        ovf = (edges > 4095);
        closed = 1'b1;
    endtask

    always @(posedge closed) begin
        #(STOP_DELAY_NS);
        if (closed)
            stop = 1'b1;
    end

    // CLEAR
    // The window and counter run on VDD, so only clr clears them. A ring
    // that stops leaves the window open. The counter's outputs are held low
    // until the window closes.

    initial begin
        stop = 1'b0;
        count = '0;
        ovf = 1'b0;
    end

    always @(posedge clr) begin
        open_window = 1'b0;
        closed = 1'b0;
        stop = 1'b0;
        count = '0;
        ovf = 1'b0;
    end

endmodule
