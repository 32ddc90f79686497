// ----------------------------------------------------------------------
// calibration_replay_tb.sv  Logic's weight reading on a behavioural output
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration_replay_tb #(
    parameter int PAIRS     = 16,
    parameter int TEST_CODE = 31
);

    // output in microvolts, trim step 1600 uV
    int offset_uv;
    int comparator_uv;
    int gain_uv [5];
    int gain0_uv, gain1_uv, gain2_uv, gain3_uv, gain4_uv;
    int feed_uv;
    int tap;
    int state;
    int noise_uv [0:4095];
    int draws = 0;
    int noise_count = 0;
    string noise_file;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp;
    logic       cal_start = 1'b0;
    logic [5:0] tap_dac [5];
    logic [5:0] trim_dac, trim_code, test_dac;
    logic       cmp_swap, cmp_clk, pd_analog, ready, cal_busy;
    logic [15:0] cal_result;

    always #10 clk = ~clk;

    equalizer_control #(.PAIRS(PAIRS), .TEST_CODE(TEST_CODE)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .tap_code0(6'd9), .tap_code1(6'b100011), .tap_code2(6'd0), .tap_code3(6'd17), .tap_code4(6'b111111),
        .cal_start(cal_start), .cal_tap(3'(tap)), .cal_state(4'(state)),
        .tap_dac0(tap_dac[0]), .tap_dac1(tap_dac[1]), .tap_dac2(tap_dac[2]), .tap_dac3(tap_dac[3]),
        .tap_dac4(tap_dac[4]), .trim_dac(trim_dac), .cmp_swap(cmp_swap), .cmp_clk(cmp_clk),
        .pd_analog(pd_analog), .ready(ready), .trim_code(trim_code),
        .cal_busy(cal_busy), .cal_result(cal_result), .test_dac(test_dac));

    function automatic int value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    // Comparator held from each strobe, as the latch holds it. Only the
    // reading's decisions are printed and take a noise draw.
    int output_uv;
    always @(posedge cmp_clk) begin
        output_uv = offset_uv + feed_uv * value(test_dac) - value(trim_dac) * 1600 + comparator_uv;
        for (int k = 0; k < 5; k++)
            output_uv += gain_uv[k] * value(tap_dac[k]) * value(test_dac);
        if (cal_busy) begin
            if (cmp_swap)
                $display("error: comparator swapped in a reading");
            if (draws >= noise_count) begin
                $display("error: more decisions than noise draws");
                $finish;
            end
            output_uv += noise_uv[draws];
            draws++;
            $display("trial %0d %0d %0d %0d %0d %0d %0d", value(tap_dac[0]), value(tap_dac[1]),
                     value(tap_dac[2]), value(tap_dac[3]), value(tap_dac[4]), value(test_dac),
                     value(trim_dac));
        end else
            output_uv = cmp_swap ? -output_uv : output_uv;
        cmp <= (output_uv > 0);
    end

    int cycles;
    int file;

    initial begin
        if (!$value$plusargs("offset=%d", offset_uv) || !$value$plusargs("comparator=%d", comparator_uv)
            || !$value$plusargs("gain0=%d", gain0_uv) || !$value$plusargs("gain1=%d", gain1_uv)
            || !$value$plusargs("gain2=%d", gain2_uv) || !$value$plusargs("gain3=%d", gain3_uv)
            || !$value$plusargs("gain4=%d", gain4_uv) || !$value$plusargs("feed=%d", feed_uv)
            || !$value$plusargs("tap=%d", tap) || !$value$plusargs("state=%d", state)
            || !$value$plusargs("noise=%s", noise_file)) begin
            $display("error: model not given");
            $finish;
        end
        gain_uv = '{gain0_uv, gain1_uv, gain2_uv, gain3_uv, gain4_uv};
        file = $fopen(noise_file, "r");
        if (file == 0) begin
            $display("error: no noise file %s", noise_file);
            $finish;
        end
        while (noise_count < 4096 && $fscanf(file, "%d", noise_uv[noise_count]) == 1)
            noise_count++;
        $fclose(file);

        // clear_n must fall after time zero for the event-driven reset
        cmp = 1'b0;
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #5 rst_n = 1'b1;
        #30 pd = 1'b0;
        wait (ready);

        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        if (!cal_busy) begin
            $display("error: reading not started");
            $finish;
        end
        cycles = 0;
        while (cal_busy) begin
            if (ready)
                $display("error: ready while busy");
            cycles++;
            @(negedge clk);
        end
        $display("cycles %0d", cycles);
        $display("result %0d", $signed(cal_result));
        if (!ready || trim_dac != trim_code || test_dac != 6'd0)
            $display("error: logic not restored");
        $finish;
    end

    initial begin
        #5000000;
        $display("error: reading never ended");
        $finish;
    end

endmodule
