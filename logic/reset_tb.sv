// ----------------------------------------------------------------------
// reset_tb.sv              Unknown outputs after reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] tap_code = 6'b101010;
    logic [5:0] tap_dac [5];
    logic [5:0] trim_dac;
    logic       cmp_swap;
    logic       cmp_clk;
    logic       pd_analog;
    logic       ready;
    logic [5:0] trim_code;
    logic       cal_start = 1'b0;
    logic       cal_busy;
    logic [15:0] cal_result;
    logic [5:0] test_dac;

    int unknowns = 0;

    always #10 clk = ~clk;

    equalizer_control dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .cmp       (cmp),
        .tap_code0 (tap_code),
        .tap_code1 (tap_code),
        .tap_code2 (tap_code),
        .tap_code3 (tap_code),
        .tap_code4 (tap_code),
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
        .trim_code (trim_code),
        .cal_start (cal_start),
        .cal_tap   (3'd2),
        .cal_state (4'd7),
        .cal_busy  (cal_busy),
        .cal_result(cal_result),
        .test_dac  (test_dac)
    );

    // Every output bit is counted once for each sample that holds an X or Z.
    task automatic sample(input string when);
        logic [74:0] outputs;
        int count;
        outputs = {tap_dac[0], tap_dac[1], tap_dac[2], tap_dac[3], tap_dac[4],
                   trim_dac, trim_code, cmp_swap, cmp_clk, pd_analog, ready,
                   cal_busy, cal_result, test_dac};
        count = 0;
        foreach (outputs[k]) if ($isunknown(outputs[k])) count++;
        if (count != 0) $display("%0d unknown output bits %s", count, when);
        unknowns += count;
    endtask

    // Reset is asserted after time zero so that the event reaches the flops.
    initial begin
        #2 rst_n = 1'b0;
        #1 sample("during reset, pd low");
        #30 sample("during reset, clock running");
        pd = 1'b1;
        #1 sample("during reset, pd high");
        rst_n = 1'b1;
        #45 sample("after reset, pd high");
        pd = 1'b0;
        repeat (5) @(posedge clk);
        #1 sample("after pd release");
        repeat (100) @(posedge clk);
        #1 sample("after the sequence");
        cal_start = 1'b1;
        repeat (100) @(posedge clk);
        #1 sample("during a reading");
        repeat (1100) @(posedge clk);
        #1 sample("after a reading");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
