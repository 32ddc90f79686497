// ----------------------------------------------------------------------
// equalizer_control_tb.sv  Self-checking bench around an analog model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module equalizer_control_tb;

    localparam real ClockPeriod = 20.0;
    localparam int  WakeCycles  = 87;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0][5:0] tap_code;
    logic [4:0][5:0] tap_dac;
    logic [5:0] trim_dac;
    logic       cmp_swap;
    logic       cmp_clk;
    logic       pd_analog;
    logic       ready;
    logic [5:0] trim_code;

    int failures = 0;

    always #(ClockPeriod / 2) clk = ~clk;

    equalizer_control dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .cmp       (cmp),
        .tap_code0 (tap_code[0]),
        .tap_code1 (tap_code[1]),
        .tap_code2 (tap_code[2]),
        .tap_code3 (tap_code[3]),
        .tap_code4 (tap_code[4]),
        .tap_dac0  (tap_dac[0]),
        .tap_dac1  (tap_dac[1]),
        .tap_dac2  (tap_dac[2]),
        .tap_dac3  (tap_dac[3]),
        .tap_dac4  (tap_dac[4]),
        .trim_dac  (trim_dac),
        .cmp_swap  (cmp_swap),
        .cmp_clk   (cmp_clk),
        .pd_analog (pd_analog),
        .ready     (ready),
        .trim_code (trim_code)
    );

    // ------------------------------------------------------------------
    // Analog model, in trim steps
    // ------------------------------------------------------------------

    // out = offset + load_offset (taps carrying codes) - trim, because a
    // positive trim code lowers the output with the default parameter.
    real offset;
    real load_offset;
    real comparator_offset;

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

    function automatic real output_level(input int trim, input logic loaded);
        return offset + (loaded ? load_offset : 0.0) - real'(trim);
    endfunction

    // Comparator resolves 5 ns after the strobe and holds until the next.
    always @(posedge cmp_clk) begin
        real sensed;
        sensed = output_level(code_value(trim_dac), taps_loaded());
        sensed = (cmp_swap ? -sensed : sensed) + comparator_offset;
        #5 cmp = (sensed > 0.0);
    end

    // ------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------

    // Linear form of one search: the sign from code 0, then the largest
    // magnitude that leaves the comparator on the side it started.
    function automatic int reference_search(input logic swap, input logic loaded);
        logic start;
        int sign;
        int magnitude;
        start = reading(0, swap, loaded);
        sign = start ? 1 : -1;
        magnitude = 0;
        while (magnitude < 31 && reading(sign * (magnitude + 1), swap, loaded) == start)
            magnitude++;
        return sign * magnitude;
    endfunction

    function automatic logic reading(input int trim, input logic swap, input logic loaded);
        real sensed;
        sensed = output_level(trim, loaded);
        sensed = (swap ? -sensed : sensed) + comparator_offset;
        return (sensed > 0.0) ^ swap;
    endfunction

    function automatic int rounded_half(input int value);
        real half;
        half = value / 2.0;
        return (half >= 0.0) ? int'($floor(half + 0.5)) : -int'($floor(-half + 0.5));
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
    task automatic run_wake(input real base, input real loaded_offset, input real comparator,
                            input logic [4:0][5:0] codes);
        int first, second, third, expected;
        int cycles;
        int strobes [3];
        logic [4:0][5:0] sampled;
        real residue;

        offset = base;
        load_offset = loaded_offset;
        comparator_offset = comparator;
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
        end

        check(cycles == WakeCycles, $sformatf("ready after %0d cycles, expected %0d", cycles, WakeCycles));
        check(strobes[0] == 6 && strobes[1] == 6 && strobes[2] == 6,
              $sformatf("strobes per search %0d %0d %0d", strobes[0], strobes[1], strobes[2]));
        check(code_value(trim_code) == expected,
              $sformatf("trim code %0d, expected %0d (searches %0d %0d %0d)",
                        code_value(trim_code), expected, first, second, third));
        check(trim_dac == trim_code, "trim DAC carries the final code");
        check(tap_dac == tap_code, "tap DACs carry their codes at ready");

        residue = output_level(code_value(trim_code), 1'b1);
        if (offset + load_offset < 30.0 && offset + load_offset > -30.0)
            check(residue <= 2.5 && residue >= -2.5, $sformatf("residue %f steps", residue));

        $display("offset %6.2f load %6.2f comparator %6.2f: searches %3d %3d %3d, trim %3d, residue %6.2f",
                 base, loaded_offset, comparator, first, second, third, code_value(trim_code), residue);

        repeat (3) @(posedge clk);
        check(ready && trim_dac == trim_code, "ready and trim held");
        pd = 1'b1;
        #1;
        check(pd_analog && !ready && trim_dac == 6'd0 && !taps_loaded(), "pd returns the logic to power-down");
        repeat (2) @(posedge clk);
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

        // reset with pd high, then reset released
        #5;
        rst_n = 1'b0;
        pd = 1'b1;
        #30;
        check(pd_analog === 1'b1 && ready === 1'b0 && trim_dac === 6'd0, "outputs at reset");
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

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
