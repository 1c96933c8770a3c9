`timescale 1ps/1ps
// Gear-shifting loop filter

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        running,
    input  logic        early,
    input  logic        sel16,
    input  logic [18:0] preset,
    input  logic [1:0]  start_gear,
    input  logic [3:0]  kp_shift,
    input  logic [3:0]  ki_shift,
    input  logic [6:0]  dwell_length,
    input  logic        recentre_up,
    input  logic        recentre_down,
    input  logic [18:0] recentre_step,
    output logic [18:0] integrator,
    output logic [1:0]  gear,
    output logic [63:0] fine
);

    // Full scale of 64.0 with 12 fractional bits
    localparam logic [18:0] FULL_SCALE = 19'd262144;
    localparam logic [18:0] UNIT = 19'd4096;
    localparam logic [1:0] SETTLING = 2'd1;
    localparam logic [1:0] NARROWING = 2'd2;
    localparam logic [1:0] TRACKING = 2'd3;

    // A window hands on with two sign changes; a run over 8 (5 in settling) restarts it, a run over 12 holds acquisition
    localparam logic [6:0] HAND_ON_CHANGES = 7'd2;
    localparam logic [6:0] RESTART_RUN = 7'd8;

    // Settling's 2 LSB steps can slew 25 ps within 8 cycles at the 3G gains, and a slew in the
    // window biases its mean, so settling restarts after a run of 5
    localparam logic [6:0] SETTLING_RESTART_RUN = 7'd5;
    localparam logic [6:0] RUN_LIMIT = 7'd12;

    // Tracking starts with four times its gains for 64 cycles
    localparam logic [6:0] BOOST_CYCLES = 7'd64;

    // Mid-bank code out of reset, so a warm start changes the oscillator little
    localparam logic [18:0] MIDDLE = 19'd131072;

    logic [18:0] kp, ki, tracking_kp, tracking_ki;
    logic [18:0] preset_limited, integrator_next, proportional, window_mean, recentred;
    logic [24:0] window_sum, window_sum_next;
    logic [12:0] modulator_sum;
    logic [11:0] accumulator;
    logic [7:0]  code_sum;
    logic [6:0]  code, window, dwell_count, changes, changes_next, run, run_next, boost;
    logic [2:0]  window_shift;
    logic        previous_early, have_previous, tracking, restart_window, window_end, hand_on, slewing;

    function automatic logic [18:0] saturated_step(input logic [18:0] value, input logic [18:0] step,
                                                   input logic down);
        logic [19:0] sum;
        if (down)
            return value >= step ? value - step : 19'd0;
        sum = {1'b0, value} + {1'b0, step};
        return sum > {1'b0, FULL_SCALE} ? FULL_SCALE : sum[18:0];
    endfunction

    function automatic logic [63:0] thermometer(input logic [6:0] level);
        logic [63:0] bits;
        for (int k = 0; k < 64; k++)
            bits[k] = k < level;
        return bits;
    endfunction

    // Select the gains of the gear
    // Halve the tracking Kp and double its Ki in 3G, where the loop runs faster on the same
    // register setting, and raise both four times while the tracking boost runs.
    assign tracking = gear == TRACKING;
    assign tracking_kp = ((UNIT >> kp_shift) >> !sel16) << (boost != 7'd0 ? 2 : 0);
    assign tracking_ki = ((sel16 ? UNIT : UNIT << 1) >> ki_shift) << (boost != 7'd0 ? 2 : 0);

    always_comb begin
        case (gear)
            2'd0: begin kp = 19'd65536; ki = 19'd2048; end
            2'd1: begin kp = 19'd8192; ki = 19'd256; end
            2'd2: begin kp = 19'd1024; ki = 19'd64; end
            default: begin kp = tracking_kp; ki = tracking_ki; end
        endcase
    end

    // Hold the acquisition integrator while a run of equal signs says the phase is still slewing
    assign slewing = gear == 2'd0 && run_next > RUN_LIMIT;

    // Integrate and add the proportional step
    assign preset_limited = preset > FULL_SCALE ? FULL_SCALE : preset;
    assign integrator_next = slewing ? integrator : saturated_step(integrator, ki, early);
    assign proportional = saturated_step(integrator_next, kp, early);

    // Modulate the fraction into the integer code
    assign modulator_sum = {1'b0, accumulator} + {1'b0, proportional[11:0]};
    assign code_sum = {1'b0, proportional[18:12]} + {7'd0, modulator_sum[12]};
    assign code = code_sum > 8'd64 ? 7'd64 : code_sum[6:0];

    // Narrowing runs half the dwell, and never under 16 cycles
    assign window = gear != NARROWING ? dwell_length : (dwell_length > 7'd32 ? dwell_length >> 1 : 7'd16);

    // Count sign changes and sum the proportional path over the window
    assign changes_next = changes + {6'd0, have_previous && early != previous_early};
    assign run_next = have_previous && early == previous_early ? (run == 7'd127 ? run : run + 7'd1) : 7'd1;
    assign window_sum_next = window_sum + {6'd0, proportional};
    assign restart_window = !tracking && run_next > (gear == SETTLING ? SETTLING_RESTART_RUN : RESTART_RUN);
    assign window_end = dwell_count >= window - 7'd1;
    assign hand_on = !tracking && changes_next >= HAND_ON_CHANGES;

    // Mean of the proportional path over a whole window of 16, 32 or 64 cycles
    assign window_shift = window == 7'd64 ? 3'd6 : (window == 7'd32 ? 3'd5 : 3'd4);
    assign window_mean = 19'(window_sum_next >> window_shift);

    // Move the integrator by the coarse step on a recentre
    assign recentred = recentre_up ? saturated_step(integrator, recentre_step, 1'b1)
                                   : saturated_step(integrator, recentre_step, 1'b0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= MIDDLE;
            accumulator <= 12'd0;
            fine <= thermometer(MIDDLE[18:12]);
            gear <= 2'd0;
            dwell_count <= 7'd0;
            changes <= 7'd0;
            window_sum <= 25'd0;
            run <= 7'd0;
            boost <= 7'd0;
            previous_early <= 1'b0;
            have_previous <= 1'b0;
        end else if (start) begin
            integrator <= preset_limited;
            accumulator <= 12'd0;
            fine <= thermometer(preset_limited[18:12]);
            gear <= start_gear;
            dwell_count <= 7'd0;
            changes <= 7'd0;
            window_sum <= 25'd0;
            run <= 7'd0;
            boost <= 7'd0;
            have_previous <= 1'b0;
        end else if (running && (recentre_up || recentre_down)) begin
            integrator <= recentred;
            fine <= thermometer(recentred[18:12]);
            gear <= SETTLING;
            dwell_count <= 7'd0;
            changes <= 7'd0;
            window_sum <= 25'd0;
            run <= 7'd0;
            boost <= 7'd0;
            have_previous <= 1'b0;
        end else if (running) begin
            integrator <= integrator_next;
            accumulator <= modulator_sum[11:0];
            fine <= thermometer(code);
            previous_early <= early;
            have_previous <= 1'b1;
            run <= run_next;
            if (tracking && boost != 7'd0)
                boost <= boost - 7'd1;

            // Restart the window on a slew, and hand on at its end
            if (restart_window || window_end) begin
                dwell_count <= 7'd0;
                changes <= 7'd0;
                window_sum <= 25'd0;
            end else begin
                dwell_count <= dwell_count + 7'd1;
                changes <= changes_next;
                window_sum <= window_sum_next;
            end
            if (!restart_window && window_end && hand_on) begin
                gear <= gear + 2'd1;
                if (gear != NARROWING)
                    integrator <= window_mean;
                else
                    boost <= BOOST_CYCLES;
            end
        end
    end

endmodule
