`timescale 1ps/1ps
// Gear-shifting loop filter

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        running,
    input  logic        early,
    input  logic        sel16_next,
    input  logic [18:0] preset,
    input  logic [1:0]  start_gear,
    input  logic [3:0]  kp_shift,
    input  logic [3:0]  ki_shift,
    input  logic        gains_written,
    input  logic [3:0]  written_kp_shift,
    input  logic [3:0]  written_ki_shift,
    input  logic [6:0]  dwell_length,
    input  logic        recentre_up,
    input  logic        recentre_down,
    input  logic [18:0] up_step,
    input  logic [18:0] down_step,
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

    // Acquisition gains, the gains out of reset
    localparam logic [18:0] ACQUISITION_KP = 19'd65536;
    localparam logic [18:0] ACQUISITION_KI = 19'd2048;

    // The registers in one vector: integrator, accumulator, fine, gear, dwell_count, changes,
    // window_sum, run, boost, previous_early, have_previous; then the registered gains: the
    // proportional step after a late and after an early decision, and Ki
    localparam int WIDTH = 19 + 12 + 64 + 2 + 7 + 7 + 25 + 7 + 7 + 1 + 1;
    localparam int GAINS = 3 * 19;

    logic [18:0] ki, step_late, step_early, preset_limited, recentred;
    logic [12:0] lowered_fraction, raised_fraction;
    logic [7:0]  lowered_whole, raised_whole;
    logic [63:0] recentred_fine;
    logic        lowered_empty, raised_full;
    logic [24:0] window_sum;
    logic [11:0] accumulator;
    logic [6:0]  window, dwell_count, changes, run, boost;
    logic [2:0]  window_shift;
    logic        previous_early, have_previous, tracking, window_end, recentring;
    logic [WIDTH-1:0] held, loaded, moved, following [2];
    logic [GAINS+1:0] gains_loaded, gains_moved, gains_held, gains_following [2];
    logic [GAINS-1:0] gains_selected [2];
    logic [37:0]      tracking_unboosted, tracking_written, tracking_kept;
    logic [WIDTH+GAINS-1:0] next;

    function automatic logic [63:0] thermometer(input logic [6:0] level);
        logic [63:0] bits;
        for (int k = 0; k < 64; k++)
            bits[k] = k < level;
        return bits;
    endfunction

    // The thermometer of level + offset, for a level of 0 to 255 and an offset of -1 to 2 that
    // keep the sum at or above 0; each bit compares the level with a constant
    function automatic logic [63:0] thermometer_from(input logic [7:0] level, input int offset);
        logic [63:0] bits;
        for (int k = 0; k < 64; k++)
            bits[k] = k < offset || 8'(k - offset) < level;
        return bits;
    endfunction

    // The tracking Kp + Ki and Ki in integrator units without the boost
    // Halve the tracking Kp and double its Ki in 3G, where the loop runs faster on the same
    // register setting. The boost raises both four times: it moves them two places up.
    function automatic logic [37:0] tracking_gains(input logic long_divider, input logic [3:0] p_shift,
                                                   input logic [3:0] i_shift);
        logic [18:0] p, i;
        p = (UNIT >> p_shift) >> !long_divider;
        i = (long_divider ? UNIT : UNIT << 1) >> i_shift;

        // Both are powers of two or 0, so their sum is an OR unless they are the same power,
        // which the shifts tell before the gains are decoded
        return {p != 19'd0 && {1'b0, i_shift} == {1'b0, p_shift} + (long_divider ? 5'd0 : 5'd2) ? p << 1 : p | i,
                i};
    endfunction

    // x + y + z + carry_in in carry-save form: the two vectors whose sum it is, so that a sum of
    // three operands takes one carry chain
    function automatic logic [49:0] carry_save(input logic [24:0] x, input logic [24:0] y, input logic [24:0] z,
                                               input logic carry_in);
        return {x ^ y ^ z, (x[23:0] & y[23:0]) | (x[23:0] & z[23:0]) | (y[23:0] & z[23:0]), carry_in};
    endfunction

    // The run of equal signs after a decision
    function automatic logic [6:0] run_after(input logic had_previous, input logic was_early,
                                             input logic [6:0] of_run, input logic decision);
        return had_previous && was_early == decision ? (of_run == 7'd127 ? of_run : of_run + 7'd1) : 7'd1;
    endfunction

    // Hold the acquisition integrator while a run of equal signs says the phase is still slewing
    function automatic logic slews(input logic [1:0] of_gear, input logic had_previous, input logic was_early,
                                   input logic [6:0] of_run, input logic decision);
        return of_gear == 2'd0 && run_after(had_previous, was_early, of_run, decision) > RUN_LIMIT;
    endfunction

    // The registered gains of a state: the proportional step (Kp + Ki, or Kp alone while
    // acquisition holds its integrator) after a late and after an early decision and Ki, here 0
    // in tracking; then whether the state takes the unboosted or the boosted tracking gains
    function automatic logic [58:0] gains_after(input logic [1:0] of_gear, input logic boosted,
                                                input logic had_previous, input logic was_early,
                                                input logic [6:0] of_run);
        logic [18:0] p, i;
        case (of_gear)
            2'd0: begin p = ACQUISITION_KP; i = ACQUISITION_KI; end
            2'd1: begin p = 19'd8192; i = 19'd256; end
            2'd2: begin p = 19'd1024; i = 19'd64; end
            default: begin p = 19'd0; i = 19'd0; end
        endcase
        return {slews(of_gear, had_previous, was_early, of_run, 1'b0) ? ACQUISITION_KP : p + i,
                slews(of_gear, had_previous, was_early, of_run, 1'b1) ? ACQUISITION_KP : p + i, i,
                of_gear == TRACKING && !boosted, of_gear == TRACKING && boosted};
    endfunction

    assign tracking = gear == TRACKING;
    assign recentring = running && (recentre_up || recentre_down);

    // Narrowing runs half the dwell, and never under 16 cycles
    assign window = gear != NARROWING ? dwell_length : (dwell_length > 7'd32 ? dwell_length >> 1 : 7'd16);
    assign window_end = dwell_count >= window - 7'd1;

    // The mean of a whole window of 16, 32 or 64 cycles shifts its sum by 4, 5 or 6
    assign window_shift = window == 7'd64 ? 3'b100 : (window == 7'd32 ? 3'b010 : 3'b001);

    // Load the preset on a start, limited to full scale
    assign preset_limited = preset > FULL_SCALE ? FULL_SCALE : preset;

    // Move the integrator by the coarse step on a recentre: down when the coarse code goes up.
    // As in the proportional path, the code's thermometer selects between the outcomes for
    // either carry of the fraction.
    assign lowered_fraction = {1'b0, integrator[11:0]} - {1'b0, up_step[11:0]};
    assign lowered_whole = {1'b0, integrator[18:12]} - {1'b0, up_step[18:12]};
    assign lowered_empty = lowered_fraction[12] ? integrator[18:12] <= up_step[18:12]
                                                : integrator[18:12] < up_step[18:12];
    assign raised_fraction = {1'b0, integrator[11:0]} + {1'b0, down_step[11:0]};
    assign raised_whole = {1'b0, integrator[18:12]} + {1'b0, down_step[18:12]};
    assign raised_full = raised_fraction[12]
                         ? raised_whole >= 8'd64 || raised_whole == 8'd63 && raised_fraction[11:0] != 12'd0
                         : raised_whole > 8'd64 || raised_whole == 8'd64 && raised_fraction[11:0] != 12'd0;
    assign recentred = recentre_up ? (lowered_empty ? 19'd0 : integrator - up_step)
                                   : (raised_full ? FULL_SCALE : integrator + down_step);
    assign recentred_fine = recentre_up
        ? (lowered_empty ? 64'd0
           : (lowered_fraction[12] ? thermometer_from(lowered_whole, -1) : thermometer_from(lowered_whole, 0)))
        : (raised_full ? {64{1'b1}}
           : (raised_fraction[12] ? thermometer_from(raised_whole, 1) : thermometer_from(raised_whole, 0)));

    // The next state held, loaded on a start and moved on a recentre
    assign held = {integrator, accumulator, fine, gear, dwell_count, changes, window_sum, run, boost,
                   previous_early, have_previous};
    assign loaded = {preset_limited, 12'd0, thermometer(preset_limited[18:12]), start_gear, 7'd0, 7'd0, 25'd0,
                     7'd0, 7'd0, previous_early, 1'b0};
    assign moved = {recentred, accumulator, recentred_fine, SETTLING, 7'd0, 7'd0, 25'd0, 7'd0,
                    7'd0, previous_early, 1'b0};

    // The gains after a start, after a recentre and while the loop holds
    assign gains_loaded = gains_after(start_gear, 1'b0, 1'b0, previous_early, 7'd0);
    assign gains_moved = gains_after(SETTLING, 1'b0, 1'b0, previous_early, 7'd0);
    assign gains_held = gains_after(gear, boost != 7'd0, have_previous, previous_early, run);

    // The tracking gains from the divider length and the shifts after this edge, computed for
    // each divider length and for a write of the gains or none, which select last
    assign tracking_written = sel16_next ? tracking_gains(1'b1, written_kp_shift, written_ki_shift)
                                         : tracking_gains(1'b0, written_kp_shift, written_ki_shift);
    assign tracking_kept = sel16_next ? tracking_gains(1'b1, kp_shift, ki_shift)
                                      : tracking_gains(1'b0, kp_shift, ki_shift);
    late_select #(.WIDTH(38)) write (
        .select(gains_written), .if_clear(tracking_kept), .if_set(tracking_written), .selected(tracking_unboosted)
    );

    // The next state for each value of the detector decision, from the registers alone: branch 0
    // steps up (a late decision), branch 1 steps down (early). The decision, sampled on the
    // falling edge, then only selects between the two just before the flip-flops.
    for (genvar e = 0; e < 2; e++) begin : branch
        localparam logic DOWN = e == 1;

        logic [20:0] ki_step;
        logic [12:0] fraction;
        logic [7:0]  whole;
        logic [13:0] modulator_total;
        logic [24:0] modulator_partial, modulator_carries;
        logic        modulated, fraction_nonzero;
        logic [18:0] stepped, integrator_next, step_used, mean;
        logic [24:0] sum_stepped, sum_next, partial, carries;
        logic [11:0] accumulator_next;
        logic [63:0] fine_next;
        logic [6:0]  run_next, changes_next, boost_next;
        logic        slewing, restart_window, hand_on, handing_on, saturated, clear;

        // Count sign changes and equal signs against the previous decision
        assign run_next = run_after(have_previous, previous_early, run, DOWN);
        assign changes_next = changes + {6'd0, have_previous && previous_early != DOWN};

        assign slewing = slews(gear, have_previous, previous_early, run, DOWN);
        assign restart_window = !tracking && run_next > (gear == SETTLING ? SETTLING_RESTART_RUN : RESTART_RUN);
        assign hand_on = !tracking && changes_next >= HAND_ON_CHANGES;
        assign handing_on = !restart_window && window_end && hand_on;
        assign clear = restart_window || window_end;

        // Integrate: the integrator steps by Ki, saturating at 0 and full scale, and holds while
        // acquisition slews
        if (DOWN) begin : down
            assign ki_step = {2'b00, integrator} - {2'b00, ki};
            assign stepped = ki_step[20] ? 19'd0 : ki_step[18:0];
        end else begin : up
            assign ki_step = {2'b00, integrator} + {2'b00, ki};
            assign stepped = ki_step > {2'b00, FULL_SCALE} ? FULL_SCALE : ki_step[18:0];
        end
        assign integrator_next = slewing ? integrator : stepped;

        // The proportional path steps the new integrator by Kp with the same saturation. Two
        // saturating steps the same way equal one step by their sum, so the path p takes one add
        // of a registered step k from the integrator: Kp + Ki, or Kp alone while acquisition
        // holds its integrator. The add is split at the binary point into the fraction with its
        // carry (or borrow) and the integer part before that carry, so that the code and the
        // saturation select between outcomes precomputed for each carry.
        assign step_used = DOWN ? step_early : step_late;
        if (DOWN) begin : down_path
            // p = I - k, saturating at 0
            assign fraction = {1'b0, integrator[11:0]} - {1'b0, step_used[11:0]};
            assign whole = {1'b0, integrator[18:12]} - {1'b0, step_used[18:12]};
            assign saturated = fraction[12] ? integrator[18:12] <= step_used[18:12]
                                            : integrator[18:12] < step_used[18:12];

            // The accumulator plus the fraction of p is this total less 4096 unless there was a borrow
            assign {modulator_partial, modulator_carries} = carry_save(25'(accumulator), 25'(integrator[11:0]),
                                                                       {13'd0, ~step_used[11:0]}, 1'b1);
            assign modulated = fraction[12] ? modulator_total[13] | modulator_total[12] : modulator_total[13];

            // The code is the integer part, less the borrow, plus the modulator's carry
            assign fine_next = saturated ? 64'd0
                             : (fraction[12] && !modulated ? thermometer_from(whole, -1)
                                : (!fraction[12] && modulated ? thermometer_from(whole, 1)
                                   : thermometer_from(whole, 0)));

            assign {partial, carries} = carry_save(window_sum, {6'd0, integrator}, ~{6'd0, step_used}, 1'b1);
            assign sum_next = saturated ? window_sum : sum_stepped;
        end else begin : up_path
            // p = I + k, saturating at full scale
            assign fraction = {1'b0, integrator[11:0]} + {1'b0, step_used[11:0]};
            assign whole = {1'b0, integrator[18:12]} + {1'b0, step_used[18:12]};
            assign fraction_nonzero = fraction[11:0] != 12'd0;
            assign saturated = fraction[12] ? whole >= 8'd64 || whole == 8'd63 && fraction_nonzero
                                            : whole > 8'd64 || whole == 8'd64 && fraction_nonzero;

            // The accumulator plus the fraction of p is this total less 4096 on a carry
            assign {modulator_partial, modulator_carries} = carry_save(25'(accumulator), 25'(integrator[11:0]),
                                                                       25'(step_used[11:0]), 1'b0);
            assign modulated = fraction[12] ? modulator_total[13] : modulator_total[13] | modulator_total[12];

            // The code is the integer part plus the carry plus the modulator's carry
            assign fine_next = saturated ? {64{1'b1}}
                             : (fraction[12] && modulated ? thermometer_from(whole, 2)
                                : (fraction[12] || modulated ? thermometer_from(whole, 1)
                                   : thermometer_from(whole, 0)));

            assign {partial, carries} = carry_save(window_sum, {6'd0, integrator}, {6'd0, step_used}, 1'b0);
            assign sum_next = saturated ? window_sum + {6'd0, FULL_SCALE} : sum_stepped;
        end

        // Sum the proportional path over the window: 0 and full scale at the bank ends
        assign sum_stepped = partial + carries;

        // Modulate the fraction into the integer code; a saturated path (0 or full scale) has no
        // fraction
        assign modulator_total = 14'(modulator_partial + modulator_carries);
        assign accumulator_next = saturated ? accumulator : modulator_total[11:0];

        // Mean of the proportional path over a whole window
        assign mean = window_shift[2] ? sum_next[24:6] : (window_shift[1] ? sum_next[23:5] : sum_next[22:4]);

        assign boost_next = handing_on && gear == NARROWING ? BOOST_CYCLES
                          : (tracking && boost != 7'd0 ? boost - 7'd1 : boost);

        // Restart the window on a slew, hand on at its end, and load the window mean on leaving
        // acquisition or settling
        always_comb begin
            if (start)
                following[e] = loaded;
            else if (recentring)
                following[e] = moved;
            else if (running)
                following[e] = {handing_on && gear != NARROWING ? mean : integrator_next, accumulator_next,
                                fine_next, handing_on ? gear + 2'd1 : gear,
                                clear ? 7'd0 : dwell_count + 7'd1, clear ? 7'd0 : changes_next,
                                clear ? 25'd0 : sum_next, run_next, boost_next, DOWN, 1'b1};
            else
                following[e] = held;
        end

        // The gains of the next state, for the steps after either decision
        always_comb begin
            if (start)
                gains_following[e] = gains_loaded;
            else if (recentring)
                gains_following[e] = gains_moved;
            else if (running)
                gains_following[e] = gains_after(handing_on ? gear + 2'd1 : gear, boost_next != 7'd0, 1'b1, DOWN,
                                                 run_next);
            else
                gains_following[e] = gains_held;
        end

        // The tracking gains, which the register bus can change, join last
        gain_select gains (
            .constant_gains(gains_following[e][GAINS+1:2]), .unboosted(gains_following[e][1]),
            .boosted(gains_following[e][0]), .tracking_unboosted,
            .tracking_boosted({tracking_unboosted[37:19] << 2, tracking_unboosted[18:0] << 2}),
            .gains(gains_selected[e])
        );
    end

    // The decision selects between the two precomputed states
    late_select #(.WIDTH(WIDTH + GAINS)) decision (
        .select(early), .if_clear({following[0], gains_selected[0]}), .if_set({following[1], gains_selected[1]}),
        .selected(next)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {integrator, accumulator, fine, gear, dwell_count, changes, window_sum, run, boost, previous_early,
             have_previous, step_late, step_early, ki}
                <= {MIDDLE, 12'd0, thermometer(MIDDLE[18:12]), 2'd0, 7'd0, 7'd0, 25'd0, 7'd0, 7'd0, 1'b0, 1'b0,
                    ACQUISITION_KP + ACQUISITION_KI, ACQUISITION_KP + ACQUISITION_KI, ACQUISITION_KI};
        else
            {integrator, accumulator, fine, gear, dwell_count, changes, window_sum, run, boost, previous_early,
             have_previous, step_late, step_early, ki} <= next;
    end

endmodule
