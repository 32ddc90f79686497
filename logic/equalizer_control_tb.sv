// ----------------------------------------------------------------------
// equalizer_control_tb.sv  Self-checking bench around an analog model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module equalizer_control_tb;

    localparam real ClockPeriod   = 20.0;
    localparam int  WakeCycles    = 87;

    // weight reading, as the logic's defaults
    localparam int  Pairs         = 16;
    localparam int  TestCode      = 31;
    localparam int  SettleCycles  = 8;
    localparam int  SearchCycles  = 18;
    localparam int  PhaseCycles   = SettleCycles + 2 * Pairs * SearchCycles;
    localparam int  ReadingCycles = 2 * PhaseCycles;
    localparam int  Rejected      = -4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        cmp = 1'b0;
    logic [4:0][5:0] tap_code;
    logic [4:0][5:0] tap_dac;
    logic [5:0]  trim_dac;
    logic        cmp_swap;
    logic        cmp_clk;
    logic        pd_analog;
    logic        ready;
    logic [5:0]  trim_code;
    logic        cal_start = 1'b0;
    logic [2:0]  cal_tap = '0;
    logic [3:0]  cal_state = '0;
    logic        cal_busy;
    logic [15:0] cal_result;
    logic [5:0]  test_dac;

    int failures = 0;

    always #(ClockPeriod / 2) clk = ~clk;

    equalizer_control dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd         (pd),
        .cmp        (cmp),
        .tap_code0  (tap_code[0]),
        .tap_code1  (tap_code[1]),
        .tap_code2  (tap_code[2]),
        .tap_code3  (tap_code[3]),
        .tap_code4  (tap_code[4]),
        .cal_start  (cal_start),
        .cal_tap    (cal_tap),
        .cal_state  (cal_state),
        .tap_dac0   (tap_dac[0]),
        .tap_dac1   (tap_dac[1]),
        .tap_dac2   (tap_dac[2]),
        .tap_dac3   (tap_dac[3]),
        .tap_dac4   (tap_dac[4]),
        .trim_dac   (trim_dac),
        .cmp_swap   (cmp_swap),
        .cmp_clk    (cmp_clk),
        .pd_analog  (pd_analog),
        .ready      (ready),
        .trim_code  (trim_code),
        .cal_busy   (cal_busy),
        .cal_result (cal_result),
        .test_dac   (test_dac)
    );

    // ------------------------------------------------------------------
    // Analog model, in trim steps
    // ------------------------------------------------------------------

    // out = offset + load_offset (taps carrying codes)
    //       + (gain of each tap x its code + feed) x test / 31 - trim,
    // because a positive trim code lowers the output with the default
    // parameter. The comparator adds its offset and a noise draw.
    real offset;
    real load_offset;
    real comparator_offset;
    real gain [5];
    real feed;
    real noise_sigma;
    int  noise_seed = 17;
    int  reference_seed;

    function automatic int code_value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic logic [5:0] value_code(input int value);
        int limited;
        limited = (value > 31) ? 31 : (value < -31) ? -31 : value;
        return (limited < 0) ? {1'b1, 5'(-limited)} : {1'b0, 5'(limited)};
    endfunction

    function automatic logic taps_loaded();
        return tap_dac != '0;
    endfunction

    function automatic real output_level(input int trim, input logic [4:0][5:0] codes, input int test);
        real level;
        level = offset + ((codes != '0) ? load_offset : 0.0) - real'(trim) + feed * test / 31.0;
        for (int tap = 0; tap < 5; tap++)
            level += gain[tap] * code_value(codes[tap]) * test / 31.0;
        return level;
    endfunction

    // The comparator and the reference draw from seeds of their own.
    function automatic real comparator_noise();
        return noise_sigma * $dist_normal(noise_seed, 0, 10000) / 10000.0;
    endfunction

    function automatic real reference_noise();
        return noise_sigma * $dist_normal(reference_seed, 0, 10000) / 10000.0;
    endfunction

    // Comparator resolves 5 ns after the strobe and holds until the next.
    always @(posedge cmp_clk) begin
        real sensed;
        sensed = output_level(code_value(trim_dac), tap_dac, code_value(test_dac));
        sensed = (cmp_swap ? -sensed : sensed) + comparator_offset + comparator_noise();
        #5 cmp = (sensed > 0.0);
    end

    // ------------------------------------------------------------------
    // Reference trim
    // ------------------------------------------------------------------

    // Linear form of one search: the sign from code 0, then the largest
    // magnitude that leaves the comparator on the side it started.
    function automatic int reference_search(input logic swap, input logic loaded);
        logic start;
        int sign;
        int magnitude;
        start = answer(0, swap, loaded);
        sign = start ? 1 : -1;
        magnitude = 0;
        while (magnitude < 31 && answer(sign * (magnitude + 1), swap, loaded) == start)
            magnitude++;
        return sign * magnitude;
    endfunction

    function automatic logic answer(input int trim, input logic swap, input logic loaded);
        real sensed;
        sensed = output_level(trim, loaded ? tap_code : '0, 0);
        sensed = (swap ? -sensed : sensed) + comparator_offset;
        return (sensed > 0.0) ^ swap;
    endfunction

    function automatic int rounded_half(input int value);
        real half;
        half = value / 2.0;
        return (half >= 0.0) ? int'($floor(half + 0.5)) : -int'($floor(-half + 0.5));
    endfunction

    // ------------------------------------------------------------------
    // Reference weight reading
    // ------------------------------------------------------------------

    function automatic int state_value(input int state);
        if (state == 0)
            return 0;
        if (state >= 11)
            return (state == 11) ? 31 : -31;
        return (state <= 5) ? (1 << (state - 1)) : -(1 << (state - 6));
    endfunction

    // The reading's sequence step by step, with the comparator's noise
    // drawn from a copy of its seed in the order of the logic's strobes.
    function automatic logic decide(input logic [4:0][5:0] codes, input int test, input int trim);
        return output_level(trim, codes, test) + comparator_offset + reference_noise() > 0.0;
    endfunction

    // in half steps, at the middle of the step found
    function automatic int binary_search(input logic [4:0][5:0] codes, input int test);
        int sign;
        int magnitude;
        int trial;
        sign = decide(codes, test, 0) ? 1 : -1;
        magnitude = 0;
        for (int position = 4; position >= 0; position--) begin
            trial = magnitude | (1 << position);
            if (decide(codes, test, sign * trial) == (sign > 0))
                magnitude = trial;
        end
        return sign * (2 * magnitude + 1);
    endfunction

    function automatic logic [4:0][5:0] phase_codes(input int tap, input int code);
        logic [4:0][5:0] codes;
        codes = '0;
        codes[tap] = value_code(code);
        return codes;
    endfunction

    function automatic int phase_test(input int state, input int phase);
        return (phase == 0 || state_value(state) != 0) ? TestCode : 0;
    endfunction

    function automatic int reference_reading(input int tap, input int state);
        int total;
        int plus;
        int minus;
        logic [4:0][5:0] codes;
        total = 0;
        for (int phase = 0; phase < 2; phase++) begin
            codes = phase_codes(tap, (phase == 0) ? state_value(state) : 0);
            for (int pair = 0; pair < Pairs; pair++) begin
                plus = binary_search(codes, phase_test(state, phase));
                minus = binary_search(codes, -phase_test(state, phase));
                total += (phase == 0) ? plus - minus : minus - plus;
            end
        end
        return total;
    endfunction

    // Closed form on a quiet comparator: every search truncates the
    // output toward zero, within the full code, and counts the middle of
    // that step in half steps.
    function automatic int truncated(input real level);
        int magnitude;
        magnitude = (level > 0.0) ? int'($ceil(level)) - 1 : int'($floor(-level));
        magnitude = (magnitude > 31) ? 31 : magnitude;
        return (level > 0.0) ? 2 * magnitude + 1 : -(2 * magnitude + 1);
    endfunction

    function automatic int quiet_reading(input int tap, input int state);
        int total;
        int test;
        logic [4:0][5:0] codes;
        total = 0;
        for (int phase = 0; phase < 2; phase++) begin
            codes = phase_codes(tap, (phase == 0) ? state_value(state) : 0);
            test = phase_test(state, phase);
            total += ((phase == 0) ? Pairs : -Pairs)
                     * (truncated(output_level(0, codes, test) + comparator_offset)
                        - truncated(output_level(0, codes, -test) + comparator_offset));
        end
        return total;
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // Watches one wake-up from the release of pd and checks every phase.
    // A start pulse at start_cycle, or a start held high from start_cycle,
    // must not begin a reading. With stay_on the logic is left ready.
    task automatic run_wake(input real base, input real loaded_offset, input real comparator,
                            input logic [4:0][5:0] codes, input int start_cycle = 0,
                            input logic start_held = 1'b0, input logic stay_on = 1'b0);
        int first, second, third, expected;
        int cycles;
        int strobes [3];
        logic [4:0][5:0] sampled;
        real residue;

        offset = base;
        load_offset = loaded_offset;
        comparator_offset = comparator;
        noise_sigma = 0.0;
        tap_code = codes;

        first = reference_search(1'b0, 1'b0);
        second = reference_search(1'b1, 1'b0);
        third = reference_search(1'b0, 1'b1);
        expected = code_value(value_code(third + rounded_half(second - first)));

        @(negedge clk);
        pd = 1'b0;
        cycles = 0;
        strobes = '{0, 0, 0};
        while (!ready && cycles < WakeCycles + 5) begin
            @(posedge clk);
            #1;
            cycles++;
            if (start_cycle != 0 && cycles == start_cycle)
                cal_start = 1'b1;
            else if (!start_held)
                cal_start = 1'b0;
            if (cycles == 2)
                check(pd_analog === 1'b0, "pd_analog low after two synchroniser cycles");
            if (cycles == 1)
                check(pd_analog === 1'b1, "pd_analog held for the first cycle");
            if (cycles <= 32)
                check(trim_dac == 6'd0 && cmp_clk == 1'b0, "trim at zero and no strobe while settling");
            if (cycles < 68)
                check(!taps_loaded(), "tap DACs at zero before the third search");
            if (cycles == 68)
                sampled = tap_dac;
            if (cycles > 68)
                check(tap_dac == sampled, "tap DACs hold their sampled codes");
            if (cmp_clk) begin
                if (cycles < 50) strobes[0]++;
                else if (cycles < 68) strobes[1]++;
                else strobes[2]++;
                check(cmp_swap == (cycles >= 50 && cycles < 68), "comparator swapped in the second search only");
            end
            check(!cal_busy && test_dac == 6'd0, "no reading during the wake-up");
        end

        check(cycles == WakeCycles, $sformatf("ready after %0d cycles, expected %0d", cycles, WakeCycles));
        check(strobes[0] == 6 && strobes[1] == 6 && strobes[2] == 6,
              $sformatf("strobes per search %0d %0d %0d", strobes[0], strobes[1], strobes[2]));
        check(code_value(trim_code) == expected,
              $sformatf("trim code %0d, expected %0d (searches %0d %0d %0d)",
                        code_value(trim_code), expected, first, second, third));
        check(trim_dac == trim_code, "trim DAC carries the final code");
        check(tap_dac == tap_code, "tap DACs carry their codes at ready");

        residue = output_level(code_value(trim_code), tap_code, 0);
        if (offset + load_offset < 30.0 && offset + load_offset > -30.0)
            check(residue <= 2.5 && residue >= -2.5, $sformatf("residue %f steps", residue));

        $display("offset %6.2f load %6.2f comparator %6.2f: searches %3d %3d %3d, trim %3d, residue %6.2f",
                 base, loaded_offset, comparator, first, second, third, code_value(trim_code), residue);

        repeat (3) begin
            @(posedge clk);
            #1;
            check(!cal_busy, "a start before ready is not remembered");
        end
        check(ready && trim_dac == trim_code, "ready and trim held");
        cal_start = 1'b0;
        if (!stay_on)
            power_down();
    endtask

    task automatic power_down();
        @(negedge clk);
        pd = 1'b1;
        #1;
        check(pd_analog && !ready && trim_dac == 6'd0 && !taps_loaded() && !cal_busy && test_dac == 6'd0,
              "pd returns the logic to power-down");
        repeat (2) @(posedge clk);
    endtask

    // Runs one reading from a start pulse and checks every cycle of it.
    task automatic run_reading(input int tap, input int state, input real sigma, input real tolerance = -1.0);
        int expected;
        int quiet;
        int cycles;
        int strobes;
        int phase;
        int local_cycle;
        int test;
        logic [4:0][5:0] held;
        logic [4:0][5:0] codes;
        logic [5:0] held_trim;
        real mean;
        real weight;

        noise_sigma = sigma;
        held = tap_dac;
        held_trim = trim_code;
        reference_seed = noise_seed;
        expected = reference_reading(tap, state);
        if (sigma == 0.0) begin
            quiet = quiet_reading(tap, state);
            check(quiet == expected, $sformatf("model: step by step %0d, closed form %0d", expected, quiet));
        end

        @(negedge clk);
        cal_tap = 3'(tap);
        cal_state = 4'(state);
        cal_start = 1'b1;
        @(posedge clk);
        #1;
        cal_start = 1'b0;
        cycles = 0;
        strobes = 0;
        while (cal_busy && cycles < ReadingCycles + 5) begin
            phase = (cycles < PhaseCycles) ? 0 : 1;
            local_cycle = cycles - phase * PhaseCycles;
            test = phase_test(state, phase);
            if (local_cycle >= SettleCycles && ((local_cycle - SettleCycles) / SearchCycles) % 2 == 1)
                test = -test;
            codes = phase_codes(tap, (phase == 0) ? state_value(state) : 0);

            check(!ready, "ready low while busy");
            check(tap_dac == codes, $sformatf("cycle %0d: tap DACs %h, expected %h", cycles, tap_dac, codes));
            check(test_dac == value_code(test), $sformatf("cycle %0d: test DAC %0d, expected %0d",
                                                          cycles, code_value(test_dac), test));
            check(!cmp_swap, "comparator unswapped");
            if (local_cycle < SettleCycles)
                check(trim_dac == 6'd0 && !cmp_clk, "trim at zero and no strobe while a phase settles");
            if (cmp_clk)
                strobes++;

            if (cycles == 600 && tap == 1 && state == 2) begin
                // a second start while busy is ignored
                cal_tap = 3'd4;
                cal_state = 4'd5;
                cal_start = 1'b1;
            end else
                cal_start = 1'b0;

            @(posedge clk);
            #1;
            cycles++;
        end

        check(cycles == ReadingCycles, $sformatf("reading took %0d cycles, expected %0d", cycles, ReadingCycles));
        check(strobes == 2 * 2 * Pairs * 6, $sformatf("%0d strobes", strobes));
        check(ready && !cal_busy, "ready again after the reading");
        check($signed(cal_result) == expected,
              $sformatf("tap %0d state %0d: result %0d, expected %0d", tap, state, $signed(cal_result), expected));
        check(tap_dac == held, "taps back at the codes taken when ready rose");
        check(trim_dac == held_trim && trim_code == held_trim, "trim DAC back at the trim code");
        check(test_dac == 6'd0, "test DAC back at zero");

        mean = $signed(cal_result) / real'(2 * Pairs);
        weight = 2.0 * gain[tap] * state_value(state);
        if (tolerance > 0.0)
            check(mean - weight < tolerance && weight - mean < tolerance,
                  $sformatf("mean %f steps, expected %f", mean, weight));
        $display("reading tap %0d state %2d noise %4.2f: result %5d, %7.3f steps, expected about %7.3f",
                 tap, state, sigma, $signed(cal_result), mean, weight);

        repeat (3) begin
            @(posedge clk);
            #1;
            check(!cal_busy && ready, "no reading follows");
        end
    endtask

    // An out-of-range start leaves the taps alone and marks the result.
    task automatic reject(input int tap, input int state);
        logic [4:0][5:0] held;
        held = tap_dac;
        @(negedge clk);
        cal_tap = 3'(tap);
        cal_state = 4'(state);
        cal_start = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            cal_start = 1'b0;
            check(!cal_busy && ready && tap_dac == held && test_dac == 6'd0,
                  $sformatf("tap %0d state %0d rejected without a reading", tap, state));
        end
        check($signed(cal_result) == Rejected,
              $sformatf("tap %0d state %0d: result %0d, expected %0d", tap, state, $signed(cal_result), Rejected));
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    logic [4:0][5:0] codes_a = {6'b111111, 6'd3, 6'b100101, 6'd12, 6'd0};
    logic [4:0][5:0] codes_b = {6'd7, 6'd0, 6'd0, 6'b100001, 6'd31};

    initial begin
        tap_code = '0;
        offset = 0.0;
        load_offset = 0.0;
        comparator_offset = 0.0;
        gain = '{0.0, 0.0, 0.0, 0.0, 0.0};
        feed = 0.0;
        noise_sigma = 0.0;

        // reset with pd high, then reset released
        #5;
        rst_n = 1'b0;
        pd = 1'b1;
        #30;
        check(pd_analog === 1'b1 && ready === 1'b0 && trim_dac === 6'd0, "outputs at reset");
        check(cal_busy === 1'b0 && cal_result === 16'd0 && test_dac === 6'd0, "reading outputs at reset");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        run_wake(  0.3,   0.0,  0.0, codes_a);
        run_wake( 10.4,   2.2,  1.7, codes_a);
        run_wake(-13.6,  -1.3, -2.4, codes_b);
        run_wake(  6.2,  -9.5,  3.3, codes_b);
        run_wake( 29.6,   1.1, -0.6, codes_a);
        run_wake(-30.7,   0.4,  0.8, codes_b);
        run_wake( 36.0,   4.0,  1.2, codes_a);
        run_wake(-40.0,  -2.0, -1.5, codes_b);
        run_wake( -0.4,   0.2,  5.6, codes_a);

        // pd pulse in mid-search acts at once, then a full wake-up
        offset = 7.3;
        load_offset = -2.1;
        comparator_offset = 1.4;
        @(negedge clk);
        pd = 1'b0;
        repeat (60) @(posedge clk);
        #3;
        check(cmp_swap === 1'b1, "second search under way before the pulse");
        pd = 1'b1;
        #0.5;
        check(pd_analog === 1'b1 && cmp_swap === 1'b0 && trim_dac === 6'd0 && cmp_clk === 1'b0,
              "pd pulse clears the sequence without a clock edge");
        #5;
        pd = 1'b0;
        #0.5;
        check(pd_analog === 1'b1, "pd_analog stays high until the synchroniser passes");
        pd = 1'b1;
        repeat (2) @(posedge clk);
        run_wake(7.3, -2.1, 1.4, codes_b);

        // reset in mid-search
        @(negedge clk);
        pd = 1'b0;
        repeat (40) @(posedge clk);
        rst_n = 1'b0;
        #1;
        check(pd_analog === 1'b1 && trim_dac === 6'd0, "reset clears the sequence");
        rst_n = 1'b1;
        pd = 1'b1;
        repeat (2) @(posedge clk);
        run_wake(-3.8, 0.9, -0.7, codes_a);

        // --------------------------------------------------------------
        // Weight readings
        // --------------------------------------------------------------

        gain = '{0.9, -0.7, 0.55, 1.2, -0.35};
        feed = 0.29;

        // start pulses before ready, and a start held high through it
        run_wake(2.3, 0.41, 0.17, codes_a, 40);
        run_wake(2.3, 0.41, 0.17, codes_a, 10, 1'b1);
        run_wake(2.3, 0.41, 0.17, codes_a, 86, 1'b0, 1'b1);
        check($signed(cal_result) == 0, "no result before a reading");

        // every tap, both signs, a state that straddles zero, and a start
        // while busy; a change of tap_code after ready is not loaded
        tap_code = codes_b;
        run_reading(0,  5, 0.0);
        run_reading(0, 10, 0.0);
        run_reading(1,  2, 0.0);
        run_reading(1,  8, 0.0);
        run_reading(2,  1, 0.0);
        run_reading(2,  9, 0.0);
        run_reading(3,  4, 0.0);
        run_reading(3,  6, 0.0);
        run_reading(4,  3, 0.0);
        run_reading(4,  7, 0.0);
        run_reading(2,  0, 0.0);
        run_reading(1, 11, 0.0);
        run_reading(4, 12, 0.0);

        // out-of-range tap or state, then a good reading again
        reject(5, 3);
        reject(7, 0);
        reject(2, 13);
        reject(0, 15);
        run_reading(3, 5, 0.0);

        // dithered by the comparator's noise, against the model's weight
        // within about three standard deviations of 16 pairs
        run_reading(0,  5, 0.6, 1.0);
        run_reading(0, 10, 0.6, 1.0);
        run_reading(4,  2, 0.6, 1.0);
        run_reading(2,  0, 0.6, 1.0);
        power_down();

        // pd in mid-reading, then a wake-up and a reading again
        run_wake(-4.1, 1.3, -0.37, codes_b, 0, 1'b0, 1'b1);
        noise_sigma = 0.0;
        @(negedge clk);
        cal_tap = 3'd3;
        cal_state = 4'd9;
        cal_start = 1'b1;
        repeat (700) @(posedge clk);
        cal_start = 1'b0;
        #3;
        check(cal_busy && !ready && tap_dac[3] == 6'd0 && test_dac != 6'd0, "reference phase under way");
        pd = 1'b1;
        #0.5;
        check(pd_analog && !cal_busy && !ready && tap_dac == '0 && test_dac == 6'd0 && trim_dac == 6'd0
              && cal_result == 16'd0 && !cmp_clk, "pd aborts the reading without a clock edge");
        repeat (2) @(posedge clk);
        run_wake(-4.1, 1.3, -0.37, codes_a, 0, 1'b0, 1'b1);
        run_reading(3, 9, 0.0);

        // reset in mid-reading
        @(negedge clk);
        cal_tap = 3'd1;
        cal_state = 4'd4;
        cal_start = 1'b1;
        repeat (100) @(posedge clk);
        cal_start = 1'b0;
        #3;
        rst_n = 1'b0;
        #1;
        check(pd_analog && !cal_busy && tap_dac == '0 && test_dac == 6'd0 && cal_result == 16'd0,
              "reset aborts the reading");
        rst_n = 1'b1;
        pd = 1'b1;
        repeat (2) @(posedge clk);
        run_wake(-4.1, 1.3, -0.37, codes_b, 0, 1'b0, 1'b1);
        run_reading(1, 4, 0.0);
        power_down();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
