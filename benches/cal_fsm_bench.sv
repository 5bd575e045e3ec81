`timescale 1ns / 1ps

module cal_fsm_bench;

    localparam int Period = 10_000;
    localparam int DecisionTime = 8_000;
    localparam int StopTime = 1_000_000;
    localparam int ListedFailures = 20;

    // calibration sequence in CLK cycles
    localparam int ReleaseEdges = 3;
    localparam int SettleCycles = 4;
    localparam int SearchCycles = 8;
    localparam int SwapCycles = 2;
    localparam int FirstA = ReleaseEdges + SettleCycles + 1;
    localparam int LastA = FirstA + SearchCycles - 1;
    localparam int FirstB = LastA + SwapCycles + 1;
    localparam int LastB = FirstB + SearchCycles - 1;
    localparam int ReadyEdge = LastB + SwapCycles;

    logic clk = 1'b0;
    logic por_n = 1'b0;
    logic cmp;
    logic seat;
    logic cal;
    logic [7:0] trima;
    logic [7:0] trimb;
    logic rdy;

    cal_fsm dut (
        .clk(clk),
        .por_n(por_n),
        .cmp(cmp),
        .seat(seat),
        .cal(cal),
        .trima(trima),
        .trimb(trimb),
        .rdy(rdy)
    );

    // op-amp models, offsets and hysteresis in trim steps
    real offset_a = 0.0;
    real offset_b = 0.0;
    real hysteresis = 0.0;
    int trial = 0;
    logic out_a = 1'b0;
    logic out_b = 1'b0;
    logic die = 1'b0;

    wire cmpm_a = !seat && cal;
    wire cmpm_b = seat && cal;

    // the half-LSB unit is balanced while CMPM is high and joins the side of TRIM[7] after the search
    function automatic real correction(logic [7:0] code, logic cmpm);
        real magnitude;
        magnitude = real'(code[6:0]) + (cmpm ? 0.0 : 0.5);
        return code[7] ? magnitude : -magnitude;
    endfunction

    function automatic logic polarity(real difference, logic previous);
        if (difference > hysteresis / 2.0) return 1'b1;
        if (difference < -hysteresis / 2.0) return 1'b0;
        return previous;
    endfunction

    always @(trima, cmpm_a, trial) out_a <= #(DecisionTime) polarity(offset_a - correction(trima, cmpm_a), out_a);
    always @(trimb, cmpm_b, trial) out_b <= #(DecisionTime) polarity(offset_b - correction(trimb, cmpm_b), out_b);

    // seat low: B biases and A is searched, or compares once CAL is low
    assign cmp = seat ? out_b : (cal ? out_a : die);

    // clock, held at its level while stopped
    logic clock_on = 1'b1;
    always #(Period / 2) if (clock_on) clk = !clk;

    // fixed-seed draws
    int unsigned seed = 32'd20261224;

    function automatic int unsigned draw();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * real'(draw() % 1_000_000) / 1_000_000.0;
    endfunction

    // odd times, so that no POR_N edge meets a CLK edge
    function automatic int phase();
        return 501 + 2 * int'(draw() % 4_500);
    endfunction

    // the die temperature that A compares after the search, moving between CLK edges
    logic [15:0] die_register = 16'hace1;
    initial begin
        #(Period / 4);
        forever begin
            die_register = {die_register[14:0], die_register[15] ^ die_register[13] ^ die_register[12]
                            ^ die_register[10]};
            die = die_register[0];
            #(Period / 2);
        end
    end

    // bookkeeping of one case
    string case_name;
    int case_errors = 0;
    string first_error;
    int failures = 0;
    int cases = 0;
    int edges = 0;
    logic [7:0] search_a;
    logic [7:0] search_b;
    time last_edge = 0;
    time last_reset = 0;
    logic checking = 1'b0;

    function automatic void fail(string message);
        if (case_errors == 0) first_error = message;
        case_errors++;
    endfunction

    // successive approximation as the calibration sequence gives it: the sign at code zero, then one
    // magnitude bit a cycle MSB first, kept while CMP keeps the polarity that chose the sign
    function automatic logic [7:0] next_trial(logic [7:0] code, int decision, logic result);
        int bit_tried;
        if (decision == 0) return {result, 7'b1000000};
        bit_tried = 7 - decision;
        if (result != code[7]) code[bit_tried] = 1'b0;
        if (bit_tried > 0) code[bit_tried - 1] = 1'b1;
        return code;
    endfunction

    function automatic void expect_pins(logic [7:0] a, logic [7:0] b, logic seat_level, logic cal_level,
                                        logic rdy_level);
        if (trima !== a || trimb !== b || seat !== seat_level || cal !== cal_level || rdy !== rdy_level)
            fail($sformatf("edge %0d: TRIMA %h TRIMB %h SEAT %b CAL %b RDY %b, expected %h %h %b %b %b",
                           edges, trima, trimb, seat, cal, rdy, a, b, seat_level, cal_level, rdy_level));
    endfunction

    function automatic void check_edge(logic result);
        if (edges < FirstA) begin
            expect_pins(8'h00, 8'h00, 1'b0, 1'b1, 1'b0);
        end else if (edges <= LastA) begin
            search_a = next_trial(search_a, edges - FirstA, result);
            expect_pins(search_a, 8'h00, edges == LastA, 1'b1, 1'b0);
        end else if (edges < FirstB) begin
            expect_pins(search_a, 8'h00, 1'b1, 1'b1, 1'b0);
        end else if (edges <= LastB) begin
            search_b = next_trial(search_b, edges - FirstB, result);
            expect_pins(search_a, search_b, edges != LastB, edges != LastB, 1'b0);
        end else begin
            expect_pins(search_a, search_b, 1'b0, 1'b0, edges >= ReadyEdge);
        end
    endfunction

    always @(posedge clk) begin
        logic result;
        result = cmp;
        last_edge = $time;
        if (por_n) edges++;
        #1;
        if (checking) check_edge(result);
    end

    always @(negedge por_n) begin
        last_reset = $time;
        edges = 0;
        search_a = 8'h00;
        search_b = 8'h00;
        #1;
        if (checking) expect_pins(8'h00, 8'h00, 1'b0, 1'b1, 1'b0);
    end

    // outputs move only on a CLK edge or when POR_N falls
    always @(trima, trimb, seat, cal, rdy)
        if (checking && $time != last_edge && $time != last_reset)
            fail($sformatf("outputs moved at %0d ns, away from a CLK edge", $time));

    // final code and residual against the offset
    function automatic int largest_below(real magnitude);
        int steps;
        steps = int'($ceil(magnitude)) - 1;
        if (steps < 0) return 0;
        if (steps > 127) return 127;
        return steps;
    endfunction

    function automatic logic clear_of_hysteresis(real magnitude);
        for (int k = 0; k <= 127; k++) begin
            real distance;
            distance = magnitude - real'(k);
            if (distance < 0.0) distance = -distance;
            if (distance <= hysteresis / 2.0) return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic void check_result(string name, real offset, logic [7:0] code);
        real magnitude;
        real residual;
        logic [7:0] expected;
        magnitude = offset < 0.0 ? -offset : offset;
        expected = {offset > 0.0, 7'(largest_below(magnitude))};
        residual = offset - correction(code, 1'b0);
        if (clear_of_hysteresis(magnitude) && code !== expected)
            fail($sformatf("%s code %h, expected %h for offset %.3f", name, code, expected, offset));
        if (magnitude <= 127.5 && (residual > 0.5 + hysteresis / 2.0 + 1e-9
                                   || residual < -0.5 - hysteresis / 2.0 - 1e-9))
            fail($sformatf("%s residual %.3f steps for offset %.3f", name, residual, offset));
    endfunction

    // one power-up: POR_N released release_phase after a rising edge, an optional POR_N pulse of
    // pulse_width at pulse_phase after rising edge pulse_edge, and an optional stop of CLK after RDY
    task automatic run_case(string name, real a, real b, real h, logic start_a, logic start_b,
                            int release_phase, int pulse_edge, int pulse_phase, int pulse_width,
                            int stop_level);
        logic [7:0] held_a;
        logic [7:0] held_b;
        case_name = name;
        case_errors = 0;
        cases++;

        checking = 1'b0;
        por_n = 1'b0;
        offset_a = a;
        offset_b = b;
        hysteresis = h;
        out_a = start_a;
        out_b = start_b;
        trial++;
        repeat (2) @(posedge clk);
        checking = 1'b1;

        @(posedge clk);
        #(release_phase) por_n = 1'b1;

        if (pulse_edge > 0) begin
            wait (edges == pulse_edge);
            #(pulse_phase) por_n = 1'b0;
            #(pulse_width) por_n = 1'b1;
        end

        while (!rdy && edges <= ReadyEdge + 2) @(posedge clk);
        if (!rdy) fail("RDY missing");
        repeat (5) @(posedge clk);
        #(Period / 4);

        if (stop_level >= 0) begin
            held_a = trima;
            held_b = trimb;
            wait (clk == stop_level[0]);
            clock_on = 1'b0;
            #(StopTime);
            if (trima !== held_a || trimb !== held_b || !rdy || seat || cal)
                fail("outputs moved with CLK stopped");
            clock_on = 1'b1;
            repeat (3) @(posedge clk);
            #(Period / 4);
        end

        check_result("TRIMA", a, trima);
        check_result("TRIMB", b, trimb);
        checking = 1'b0;

        if (case_errors > 0) begin
            failures++;
            if (failures <= ListedFailures) $display("failed: %s: %s", case_name, first_error);
        end
    endtask

    localparam int Carries = 8;
    localparam int Nudges = 13;
    localparam int Fractions = 11;
    int carry[Carries] = '{1, 2, 4, 8, 16, 32, 64, 128};
    real nudge[Nudges] = '{-0.6, -0.45, -0.3, -0.15, -0.05, -0.01, 0.0, 0.01, 0.05, 0.15, 0.3, 0.45, 0.6};
    real fraction[Fractions] = '{0.99, 0.9, 0.75, 0.6, 0.51, 0.5, 0.49, 0.4, 0.25, 0.1, 0.01};
    real centres[256];
    int planned;

    initial begin
        planned = 256 + Carries * 2 * Nudges * 2 + Fractions * 2 * 2 + 4 + 6 + 2 * ReadyEdge + 16 + 200;

        // every code of either sign, within 0.3 step of its centre
        for (int index = 0; index < 256; index++) begin
            real sign;
            sign = index < 128 ? 1.0 : -1.0;
            centres[index] = sign * (real'(index % 128) + 0.5 + uniform(-0.3, 0.3));
        end
        for (int index = 0; index < 256; index++)
            run_case($sformatf("code centre %0d", index), centres[index], centres[(index * 37 + 11) % 256],
                     0.3, index[0], index[1], phase(), 0, 0, 0, -1);

        // around every carry, both signs, with and without hysteresis
        for (int k = 0; k < Carries; k++)
            for (int sign = -1; sign <= 1; sign += 2)
                for (int n = 0; n < Nudges; n++)
                    for (int h = 0; h < 2; h++) begin
                        real a;
                        a = real'(sign) * (real'(carry[k]) + nudge[n]);
                        run_case($sformatf("carry %0d nudge %.2f h %.1f", sign * carry[k], nudge[n], 0.6 * h),
                                 a, -a * 0.5 + 0.37, 0.6 * h, n[0], k[0], phase(), 0, 0, 0, -1);
                    end

        // under one step of either sign, where the half-LSB unit centres the residual
        for (int n = 0; n < Fractions; n++)
            for (int sign = -1; sign <= 1; sign += 2)
                for (int h = 0; h < 2; h++)
                    run_case($sformatf("fraction %.2f h %.1f", sign * fraction[n], 0.3 * h),
                             sign * fraction[n], -sign * fraction[Fractions - 1 - n], 0.3 * h,
                             h[0], !h[0], phase(), 0, 0, 0, -1);

        // zero offset from either resting output
        for (int start = 0; start < 4; start++)
            run_case($sformatf("zero offset start %0d", start), 0.0, 0.0, 0.3, start[0], start[1],
                     phase(), 0, 0, 0, -1);

        // beyond full scale
        run_case("full scale +127.6", 127.6, -127.6, 0.0, 0, 1, phase(), 0, 0, 0, -1);
        run_case("full scale +140", 140.0, -140.0, 0.0, 1, 0, phase(), 0, 0, 0, -1);
        run_case("full scale +200", 200.0, -200.0, 0.3, 0, 0, phase(), 0, 0, 0, -1);
        run_case("full scale -127.6", -127.6, 127.6, 0.0, 1, 1, phase(), 0, 0, 0, -1);
        run_case("full scale -140", -140.0, 140.0, 0.0, 0, 1, phase(), 0, 0, 0, -1);
        run_case("full scale -200", -200.0, 200.0, 0.3, 1, 0, phase(), 0, 0, 0, -1);

        // a POR_N pulse after every edge of the sequence, short and over a whole cycle
        for (int pulse = 1; pulse <= ReadyEdge; pulse++)
            for (int long_pulse = 0; long_pulse < 2; long_pulse++) begin
                int width;
                width = long_pulse != 0 ? Period + 2_000 : 100;
                run_case($sformatf("POR_N pulse after edge %0d, %0d ns", pulse, width), uniform(-20.0, 20.0),
                         uniform(-20.0, 20.0), 0.3, 0, 1, phase(), pulse, phase(), width, -1);
            end

        // CLK stopped high and low after RDY
        for (int stop = 0; stop < 16; stop++)
            run_case($sformatf("CLK stopped %0s %0d", stop[0] ? "high" : "low", stop),
                     uniform(-130.0, 130.0), uniform(-130.0, 130.0), uniform(0.0, 0.6), stop[1], stop[2],
                     phase(), 0, 0, 0, stop % 2);

        // drawn offsets over the whole range
        for (int sample = 0; sample < 200; sample++)
            run_case($sformatf("drawn %0d", sample), uniform(-130.0, 130.0), uniform(-130.0, 130.0),
                     uniform(0.0, 0.6), sample[0], sample[1], phase(), 0, 0, 0, -1);

        if (cases != planned) begin
            $display("failed: %0d cases run of %0d", cases, planned);
            failures++;
        end
        $display("logic bench: %0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
