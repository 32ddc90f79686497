// ----------------------------------------------------------------------
// trim_replay_tb.sv     Logic's trial codes on a behavioural output
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_replay_tb;

    // offsets in microvolts, trim step 1600 uV
    int offset_uv;
    int loaded_uv;
    int comparator_uv;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp;
    logic [5:0] tap_dac0, tap_dac1, tap_dac2, tap_dac3, tap_dac4;
    logic [5:0] trim_dac, trim_code;
    logic       cmp_swap, cmp_clk, pd_analog, ready;

    always #10 clk = ~clk;

    equalizer_control dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .tap_code0(6'b011111), .tap_code1(6'd0), .tap_code2(6'd0), .tap_code3(6'd0), .tap_code4(6'd0),
        .cal_start(1'b0), .cal_tap(3'd0), .cal_state(4'd0),
        .tap_dac0(tap_dac0), .tap_dac1(tap_dac1), .tap_dac2(tap_dac2), .tap_dac3(tap_dac3),
        .tap_dac4(tap_dac4), .trim_dac(trim_dac), .cmp_swap(cmp_swap), .cmp_clk(cmp_clk),
        .pd_analog(pd_analog), .ready(ready), .trim_code(trim_code));

    function automatic int value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    // comparator held from each strobe, as the latch holds it
    int output_uv;
    int seen_uv;
    always @(posedge cmp_clk) begin
        output_uv = ((tap_dac0 != 6'd0) ? loaded_uv : offset_uv) - value(trim_dac) * 1600;
        seen_uv = (cmp_swap ? -output_uv : output_uv) + comparator_uv;
        cmp <= (seen_uv > 0);
        $display("trial %0d %0d", value(trim_dac), cmp_swap);
    end

    initial begin
        if (!$value$plusargs("offset=%d", offset_uv) || !$value$plusargs("loaded=%d", loaded_uv)
            || !$value$plusargs("comparator=%d", comparator_uv)) begin
            $display("error: offsets not given");
            $finish;
        end
        // clear_n must fall after time zero for the event-driven reset
        cmp = 1'b0;
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #5 rst_n = 1'b1;
        #30 pd = 1'b0;
        wait (ready);
        $display("final %0d", value(trim_code));
        $finish;
    end

    initial begin
        #5000;
        $display("error: ready never rose");
        $finish;
    end

endmodule
