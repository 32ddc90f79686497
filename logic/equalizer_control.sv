// ----------------------------------------------------------------------
// equalizer_control.sv     Wake-up, trim and weight reading sequencer
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module equalizer_control #(
    // Set when a positive trim code raises v(out_p) - v(out_n). The trim
    // DAC sinks its larger current on the summer's in_p, which lowers
    // out_p, so a positive code lowers the output.
    parameter bit TRIM_RAISES_OUTPUT = 1'b0,

    // Weight reading, as benches/calibration_reading.py runs it. The
    // settle is counted in five bits, so it must stay below 32 cycles.
    parameter int PAIRS               = 16,
    parameter int TEST_CODE           = 31,
    parameter int STATE_SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp,
    input  logic [5:0]  tap_code0,
    input  logic [5:0]  tap_code1,
    input  logic [5:0]  tap_code2,
    input  logic [5:0]  tap_code3,
    input  logic [5:0]  tap_code4,
    input  logic        cal_start,
    input  logic [2:0]  cal_tap,
    input  logic [3:0]  cal_state,
    output logic [5:0]  tap_dac0,
    output logic [5:0]  tap_dac1,
    output logic [5:0]  tap_dac2,
    output logic [5:0]  tap_dac3,
    output logic [5:0]  tap_dac4,
    output logic [5:0]  trim_dac,
    output logic        cmp_swap,
    output logic        cmp_clk,
    output logic        pd_analog,
    output logic        ready,
    output logic [5:0]  trim_code,
    output logic        cal_busy,
    output logic [15:0] cal_result,
    output logic [5:0]  test_dac
);

    // ------------------------------------------------------------------
    // Timing of the sequence, in clock cycles
    // ------------------------------------------------------------------

    localparam int SettleCycles = 30;
    localparam int LastPass     = 2;

    // weight reading
    localparam int Taps       = 5;
    localparam int States     = 13;
    localparam int SearchBits = $clog2(2 * PAIRS);

    // Four PAIRS searches of up to 63 half steps never reach the most
    // negative value of this width, which therefore marks a rejected start.
    localparam int ResultBits = $clog2(4 * PAIRS * 63 + 1) + 1;

    typedef enum logic [2:0] {
        SLEEP,
        SETTLE,
        SEARCH,
        FINAL,
        DONE,
        CAL_SETTLE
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
    // Weight reading's states and phases
    // ------------------------------------------------------------------

    // one magnitude bit alone, positive for states 1 to 5, negative for 6 to
    // 10, then full code, positive for state 11 and negative for 12
    function automatic logic [5:0] state_code(input logic [3:0] state);
        if (state == 4'd0)
            return 6'd0;
        if (state <= 4'd5)
            return {1'b0, 5'b00001 << (state - 4'd1)};
        if (state <= 4'd10)
            return {1'b1, 5'b00001 << (state - 4'd6)};
        return {state == 4'd12, 5'b11111};
    endfunction

    // Tap code and test code of a phase. A one-bit or full-code state is read
    // against code 0 of its tap, and code 0 against the test DAC held at zero.
    function automatic logic [11:0] phase_codes(input logic [3:0] state, input logic reference);
        logic [5:0] tap;
        tap = state_code(state);
        if (!reference)
            return {tap, 6'(TEST_CODE)};
        return {6'd0, (tap == 6'd0) ? 6'd0 : 6'(TEST_CODE)};
    endfunction

    // ------------------------------------------------------------------
    // Power-down, reset and clock gate
    // ------------------------------------------------------------------

    logic clear_n;
    logic held_clk;
    logic gated_clk;
    logic [1:0] release_sync;

    assign clear_n = rst_n & ~pd;

    // pd holds the gate's own clock high, because a running clock into the
    // gate draws about 0.7 uA at fast and 85 C. A rise of pd late in the
    // cycle can pass one short pulse while every register is being cleared,
    // and a fall of pd never makes a rising edge.
    sg13g2_or2_1 clock_hold (
        .X (held_clk),
        .A (clk),
        .B (pd)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (held_clk),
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
    // Input latches
    // ------------------------------------------------------------------

    // The customer's inputs may change right at the clock edge, which
    // reaches the registers through the clock tree about 0.9 ns later at
    // slow. Latches open while the gated clock is high meet that hold
    // without delay cells, whose leakage would count in power-down, and
    // close half a period later, when the inputs must have settled.
    logic [5:0] tap_held0;
    logic [5:0] tap_held1;
    logic [5:0] tap_held2;
    logic [5:0] tap_held3;
    logic [5:0] tap_held4;
    logic       cal_start_held;
    logic [2:0] cal_tap_held;
    logic [3:0] cal_state_held;

    always_latch begin
        if (gated_clk) begin
            tap_held0      <= tap_code0;
            tap_held1      <= tap_code1;
            tap_held2      <= tap_code2;
            tap_held3      <= tap_code3;
            tap_held4      <= tap_code4;
            cal_start_held <= cal_start;
            cal_tap_held   <= cal_tap;
            cal_state_held <= cal_state;
        end
    end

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

    // tap codes, loaded for the third search
    logic [5:0]  loaded_code0;
    logic [5:0]  loaded_code1;
    logic [5:0]  loaded_code2;
    logic [5:0]  loaded_code3;
    logic [5:0]  loaded_code4;

    // weight reading
    logic                         start_seen;
    logic                         start_rise;
    logic [2:0]                   reading_tap;
    logic [3:0]                   reading_state;
    logic                         reference;
    logic [SearchBits-1:0]        search_count;
    logic signed [ResultBits-1:0] result;
    logic signed [ResultBits-1:0] search_value;
    logic [5:0]                   phase_tap;
    logic [5:0]                   phase_test;
    logic                         last_search;

    // An answer of 1 means the output sits above zero, whatever the swap.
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

    assign start_rise   = cal_start_held & ~start_seen;
    // A search counts at the middle of the step it found, in half steps,
    // on the side of its first decision, which its sign bit keeps at
    // magnitude zero too.
    assign search_value = ResultBits'(2 * code_value(code) + (code[5] ? -1 : 1));
    assign last_search  = search_count == SearchBits'(2 * PAIRS - 1);
    assign {phase_tap, phase_test} = phase_codes(reading_state, reference);

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            state         <= SLEEP;
            settle_count  <= '0;
            pass          <= '0;
            bit_index     <= 3'd5;
            step          <= '0;
            code          <= '0;
            first_code    <= '0;
            second_code   <= '0;
            start_side    <= 1'b0;
            trim_dac      <= '0;
            trim_code     <= '0;
            cmp_swap      <= 1'b0;
            cmp_clk       <= 1'b0;
            ready         <= 1'b0;
            loaded_code0  <= '0;
            loaded_code1  <= '0;
            loaded_code2  <= '0;
            loaded_code3  <= '0;
            loaded_code4  <= '0;
            start_seen    <= 1'b0;
            cal_busy      <= 1'b0;
            reading_tap   <= '0;
            reading_state <= '0;
            reference     <= 1'b0;
            search_count  <= '0;
            result        <= '0;
        end else begin
            start_seen <= cal_start_held;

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
                            end else if (cal_busy) begin
                                // plus search less minus search, negated
                                // in the reference phase
                                if (search_count[0] ^ reference)
                                    result <= result - search_value;
                                else
                                    result <= result + search_value;
                                bit_index    <= 3'd5;
                                code         <= '0;
                                search_count <= last_search ? '0 : search_count + 1'b1;
                                if (!last_search) begin
                                    trim_dac <= '0;
                                end else if (!reference) begin
                                    state        <= CAL_SETTLE;
                                    settle_count <= 5'd1;
                                    reference    <= 1'b1;
                                    trim_dac     <= '0;
                                end else begin
                                    state    <= DONE;
                                    cal_busy <= 1'b0;
                                    ready    <= 1'b1;
                                    trim_dac <= trim_code;
                                end
                            end else if (pass != 2'(LastPass)) begin
                                pass      <= pass + 2'd1;
                                bit_index <= 3'd5;
                                code      <= '0;
                                trim_dac  <= '0;
                                if (pass == 2'd0) begin
                                    first_code <= code;
                                    cmp_swap   <= 1'b1;
                                end else begin
                                    second_code  <= code;
                                    cmp_swap     <= 1'b0;
                                    loaded_code0 <= tap_held0;
                                    loaded_code1 <= tap_held1;
                                    loaded_code2 <= tap_held2;
                                    loaded_code3 <= tap_held3;
                                    loaded_code4 <= tap_held4;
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

                DONE: begin
                    if (start_rise && cal_tap_held < 3'(Taps) && cal_state_held < 4'(States)) begin
                        state         <= CAL_SETTLE;
                        settle_count  <= 5'd1;
                        ready         <= 1'b0;
                        cal_busy      <= 1'b1;
                        reading_tap   <= cal_tap_held;
                        reading_state <= cal_state_held;
                        reference     <= 1'b0;
                        search_count  <= '0;
                        result        <= '0;
                        bit_index     <= 3'd5;
                        step          <= '0;
                        code          <= '0;
                        trim_dac      <= '0;
                    end else if (start_rise) begin
                        result <= {1'b1, {(ResultBits - 1){1'b0}}};
                    end
                end

                CAL_SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == 5'(STATE_SETTLE_CYCLES))
                        state <= SEARCH;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Tap and test DAC codes
    // ------------------------------------------------------------------

    // These are decoded from registers rather than registered, which saves
    // 30 flip-flops of power-down leakage. Their inputs change only at the
    // edges where the codes change.
    assign tap_dac0 = !cal_busy ? loaded_code0 : (reading_tap == 3'd0) ? phase_tap : 6'd0;
    assign tap_dac1 = !cal_busy ? loaded_code1 : (reading_tap == 3'd1) ? phase_tap : 6'd0;
    assign tap_dac2 = !cal_busy ? loaded_code2 : (reading_tap == 3'd2) ? phase_tap : 6'd0;
    assign tap_dac3 = !cal_busy ? loaded_code3 : (reading_tap == 3'd3) ? phase_tap : 6'd0;
    assign tap_dac4 = !cal_busy ? loaded_code4 : (reading_tap == 3'd4) ? phase_tap : 6'd0;

    // plus the test code in the settle and the even searches
    assign test_dac = !cal_busy ? 6'd0 : {search_count[0] && phase_test != 6'd0, phase_test[4:0]};

    assign cal_result = 16'(result);

endmodule
