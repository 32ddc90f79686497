// ----------------------------------------------------------------------
// equalizer_control.sv     Wake-up sequencer and offset trim search
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module equalizer_control #(
    // Set when a positive trim code raises v(out_p) - v(out_n). The trim
    // DAC sinks its larger current on the summer's in_p, which lowers
    // out_p, so a positive code lowers the output.
    parameter bit TRIM_RAISES_OUTPUT = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    input  logic [5:0] tap_code0,
    input  logic [5:0] tap_code1,
    input  logic [5:0] tap_code2,
    input  logic [5:0] tap_code3,
    input  logic [5:0] tap_code4,
    output logic [5:0] tap_dac0,
    output logic [5:0] tap_dac1,
    output logic [5:0] tap_dac2,
    output logic [5:0] tap_dac3,
    output logic [5:0] tap_dac4,
    output logic [5:0] trim_dac,
    output logic       cmp_swap,
    output logic       cmp_clk,
    output logic       pd_analog,
    output logic       ready,
    output logic [5:0] trim_code
);

    // ------------------------------------------------------------------
    // Timing of the sequence, in clock cycles
    // ------------------------------------------------------------------

    localparam int SettleCycles = 30;
    localparam int LastPass     = 2;

    typedef enum logic [2:0] {
        SLEEP,
        SETTLE,
        SEARCH,
        FINAL,
        DONE
    } state_t;

    // ------------------------------------------------------------------
    // Sign-magnitude arithmetic
    // ------------------------------------------------------------------

    function automatic logic signed [7:0] code_value(input logic [5:0] code);
        logic signed [7:0] magnitude;
        magnitude = $signed({3'b000, code[4:0]});
        return code[5] ? -magnitude : magnitude;
    endfunction

    function automatic logic [5:0] value_code(input logic signed [7:0] value);
        logic signed [7:0] limited;
        logic signed [7:0] magnitude;
        if (value > 8'sd31)
            limited = 8'sd31;
        else if (value < -8'sd31)
            limited = -8'sd31;
        else
            limited = value;
        magnitude = (limited < 0) ? -limited : limited;
        return {limited < 0, magnitude[4:0]};
    endfunction

    // Halves with rounding away from zero.
    function automatic logic signed [7:0] half_rounded(input logic signed [7:0] value);
        logic signed [7:0] magnitude;
        magnitude = (value < 0) ? -value : value;
        magnitude = (magnitude + 8'sd1) >>> 1;
        return (value < 0) ? -magnitude : magnitude;
    endfunction

    // ------------------------------------------------------------------
    // Power-down, reset and clock gate
    // ------------------------------------------------------------------

    logic clear_n;
    logic gated_clk;
    logic [1:0] release_sync;

    assign clear_n = rst_n & ~pd;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~pd)
    );

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign pd_analog = ~release_sync[1];

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    state_t      state;
    logic [4:0]  settle_count;
    logic [1:0]  pass;
    logic [2:0]  bit_index;
    logic [1:0]  step;
    logic [5:0]  code;
    logic [5:0]  first_code;
    logic [5:0]  second_code;
    logic        start_side;

    logic        side;
    logic [5:0]  decided_code;
    logic [5:0]  mean_code;
    logic [5:0]  final_code;

    // A reading of 1 means the output sits above zero, whatever the swap.
    assign side = cmp ^ cmp_swap;

    always_comb begin
        decided_code = code;
        if (bit_index == 3'd5)
            decided_code[5] = ~(side ^ TRIM_RAISES_OUTPUT);
        else if (side != start_side)
            decided_code[bit_index] = 1'b0;
    end

    assign mean_code  = value_code(half_rounded(code_value(first_code) + code_value(decided_code)));
    assign final_code = value_code(code_value(code)
                                   + half_rounded(code_value(second_code) - code_value(first_code)));

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            state        <= SLEEP;
            settle_count <= '0;
            pass         <= '0;
            bit_index    <= 3'd5;
            step         <= '0;
            code         <= '0;
            first_code   <= '0;
            second_code  <= '0;
            start_side   <= 1'b0;
            trim_dac     <= '0;
            trim_code    <= '0;
            cmp_swap     <= 1'b0;
            cmp_clk      <= 1'b0;
            ready        <= 1'b0;
            tap_dac0     <= '0;
            tap_dac1     <= '0;
            tap_dac2     <= '0;
            tap_dac3     <= '0;
            tap_dac4     <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    if (release_sync[1]) begin
                        state        <= SETTLE;
                        settle_count <= 5'd1;
                    end
                end

                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == 5'(SettleCycles - 1)) begin
                        state     <= SEARCH;
                        pass      <= '0;
                        bit_index <= 3'd5;
                        step      <= '0;
                        code      <= '0;
                        trim_dac  <= '0;
                    end
                end

                SEARCH: begin
                    case (step)
                        2'd0: begin
                            cmp_clk <= 1'b1;
                            step    <= 2'd1;
                        end

                        2'd1: begin
                            cmp_clk <= 1'b0;
                            step    <= 2'd2;
                            code    <= decided_code;
                            if (bit_index == 3'd5)
                                start_side <= side;
                            if (pass == 2'd1 && bit_index == 3'd0)
                                trim_dac <= mean_code;
                            else
                                trim_dac <= decided_code;
                        end

                        default: begin
                            step <= 2'd0;
                            if (bit_index != 3'd0) begin
                                bit_index                <= bit_index - 3'd1;
                                code[bit_index - 3'd1]     <= 1'b1;
                                trim_dac[bit_index - 3'd1] <= 1'b1;
                            end else if (pass != 2'(LastPass)) begin
                                pass      <= pass + 2'd1;
                                bit_index <= 3'd5;
                                code      <= '0;
                                trim_dac  <= '0;
                                if (pass == 2'd0) begin
                                    first_code <= code;
                                    cmp_swap   <= 1'b1;
                                end else begin
                                    second_code <= code;
                                    cmp_swap    <= 1'b0;
                                    tap_dac0    <= tap_code0;
                                    tap_dac1    <= tap_code1;
                                    tap_dac2    <= tap_code2;
                                    tap_dac3    <= tap_code3;
                                    tap_dac4    <= tap_code4;
                                end
                            end else begin
                                state     <= FINAL;
                                trim_dac  <= final_code;
                                trim_code <= final_code;
                            end
                        end
                    endcase
                end

                FINAL: begin
                    state <= DONE;
                    ready <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
