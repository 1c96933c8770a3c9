`timescale 1ps/1ps
// Start-up sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       mode,
    input  logic       restart,
    input  logic       mode_change,
    input  logic       manual,
    input  logic       warm,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       lost,
    output logic [2:0] state,
    output logic       begin_search,
    output logic       start,
    output logic       running,
    output logic       en_bias,
    output logic       en_dco,
    output logic       band,
    output logic       sel16,
    output logic       sel16_next,
    output logic       div_rst_n
);

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] OSCILLATOR = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] LOOP = 3'd4;
    localparam logic [2:0] ALIGN = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    // 1 us of bias settling at 125 MHz
    localparam logic [6:0] BIAS_LAST = 7'd124;
    localparam logic [6:0] OSCILLATOR_LAST = 7'd15;

    logic [2:0] next_state;
    logic [6:0] count;
    logic       bias_done, oscillator_done, band_ready, change_band;

    // A warm start waits only until band and sel16 match the mode
    assign band_ready = band == !mode && sel16 == !mode;
    assign bias_done = warm || count >= BIAS_LAST;
    assign oscillator_done = band_ready && (warm || count >= OSCILLATOR_LAST);

    // Choose the next state
    always_comb begin
        next_state = state;
        if (!enable)
            next_state = OFF;
        else if (restart || state == OFF)
            next_state = warm ? OSCILLATOR : BIAS;
        else if (mode_change && state != BIAS)
            next_state = OSCILLATOR;
        else begin
            case (state)
                BIAS: if (bias_done) next_state = OSCILLATOR;
                OSCILLATOR: if (oscillator_done) next_state = manual ? LOOP : SEARCH;
                SEARCH:
                    if (search_done)
                        next_state = search_fail ? FAILED : ALIGN;
                ALIGN: if (count >= 7'd1) next_state = LOOP;
                LOOP: if (lost) next_state = manual ? LOOP : SEARCH;
                default: ;
            endcase
        end
    end

    assign begin_search = next_state == SEARCH && state != SEARCH;
    assign start = next_state == LOOP && (state != LOOP || lost);

    // Running leaves out loss of lock, which the loop's own start or a new search overrides
    assign running = state == LOOP && enable && !restart && !mode_change;

    // Change band and sel16 only while the divider is already held in reset
    assign change_band = state == OSCILLATOR || (next_state == OSCILLATOR && !div_rst_n);
    assign sel16_next = change_band ? !mode : sel16;

    // Step the state and its outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= 7'd0;
            en_bias <= 1'b0;
            en_dco <= 1'b0;
            // Reset to the default mode (4G), so that a warm start in 4G needs no band change
            band <= 1'b1;
            sel16 <= 1'b1;
            div_rst_n <= 1'b0;
        end else begin
            state <= next_state;
            count <= (next_state != state || restart || mode_change) ? 7'd0 : (count == 7'd127 ? count : count + 7'd1);
            en_bias <= next_state != OFF;
            en_dco <= next_state != OFF && next_state != BIAS;
            div_rst_n <= next_state == LOOP || next_state == SEARCH;

            sel16 <= sel16_next;
            if (change_band)
                band <= !mode;
        end
    end

endmodule
