`timescale 1ps/1ps
// Start-up sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       mode,
    input  logic       restart,
    input  logic       manual,
    input  logic       warm,
    input  logic [6:0] coarse_override,
    output logic [2:0] state,
    output logic       start,
    output logic       running,
    output logic       en_bias,
    output logic       en_dco,
    output logic       band,
    output logic       sel16,
    output logic       div_rst_n,
    output logic [6:0] coarse
);

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] OSCILLATOR = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] LOOP = 3'd4;

    // 1 us of bias settling at 125 MHz
    localparam logic [6:0] BIAS_LAST = 7'd124;
    localparam logic [6:0] OSCILLATOR_LAST = 7'd15;

    logic [2:0] next_state;
    logic [6:0] count;
    logic       wait_done;

    assign wait_done = warm || count >= (state == BIAS ? BIAS_LAST : OSCILLATOR_LAST);

    // Choose the next state
    always_comb begin
        next_state = state;
        if (!enable)
            next_state = OFF;
        else if (restart || state == OFF)
            next_state = warm ? OSCILLATOR : BIAS;
        else begin
            case (state)
                BIAS: if (wait_done) next_state = OSCILLATOR;
                OSCILLATOR: if (wait_done) next_state = manual ? LOOP : SEARCH;
                // No band search is built, so SEARCH holds until a restart or a disable
                default: ;
            endcase
        end
    end

    assign start = next_state == LOOP && state != LOOP;
    assign running = next_state == LOOP && state == LOOP;

    // Step the state and its outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= 7'd0;
            en_bias <= 1'b0;
            en_dco <= 1'b0;
            // Reset to the default mode (4G) and the mid coarse code, so that the oscillator
            // needs no band change at a warm start in 4G
            band <= 1'b1;
            sel16 <= 1'b1;
            div_rst_n <= 1'b0;
            coarse <= 7'd64;
        end else begin
            state <= next_state;
            count <= (next_state != state || restart) ? 7'd0 : count + 7'd1;
            en_bias <= next_state != OFF;
            en_dco <= next_state == OSCILLATOR || next_state == SEARCH || next_state == LOOP;
            div_rst_n <= next_state == LOOP;

            // Band and divider ratio change only while the divider is held in reset
            if (next_state == OSCILLATOR) begin
                band <= !mode;
                sel16 <= !mode;
            end

            if (start)
                coarse <= coarse_override;
        end
    end

endmodule
