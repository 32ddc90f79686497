// ----------------------------------------------------------------------
// trim_timing_tb.sv     Code changes and strobes of one wake-up
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_timing_tb;

    real period_ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] tap_dac0, tap_dac1, tap_dac2, tap_dac3, tap_dac4;
    logic [5:0] trim_dac, trim_code;
    logic       cmp_swap, cmp_clk, pd_analog, ready;
    logic [5:0] test_dac;

    equalizer_control dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .tap_code0(6'b011110), .tap_code1(6'b101100), .tap_code2(6'b111110), .tap_code3(6'b110010),
        .tap_code4(6'b011110),
        .cal_start(1'b0), .cal_tap(3'd0), .cal_state(4'd0),
        .tap_dac0(tap_dac0), .tap_dac1(tap_dac1), .tap_dac2(tap_dac2), .tap_dac3(tap_dac3),
        .tap_dac4(tap_dac4), .trim_dac(trim_dac), .cmp_swap(cmp_swap), .cmp_clk(cmp_clk),
        .pd_analog(pd_analog), .ready(ready), .trim_code(trim_code), .test_dac(test_dac));

    // comparator answers alternate, so every bit is both kept and cleared
    always @(posedge cmp_clk) cmp <= ~cmp;

    // every input of the analog core that the bench sets before a decision
    always @(trim_dac, cmp_swap, tap_dac0, tap_dac1, tap_dac2, tap_dac3, tap_dac4, test_dac)
        if (!pd_analog)
            $display("change %0d", $realtime * 1000.0);

    // the logic reads the comparator on the edge that drops cmp_clk
    always @(posedge cmp_clk) $display("strobe %0d", $realtime * 1000.0);
    always @(negedge cmp_clk) $display("read %0d", $realtime * 1000.0);

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns)) begin
            $display("error: period not given");
            $finish;
        end
        forever #(period_ns / 2.0) clk = ~clk;
    end

    initial begin
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #5 rst_n = 1'b1;
        #30 pd = 1'b0;
        wait (ready);
        $display("ready %0d", $realtime * 1000.0);
        $finish;
    end

    initial begin
        #100000;
        $display("error: ready never rose");
        $finish;
    end

endmodule
