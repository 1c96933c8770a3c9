`timescale 1ps/1ps
// PLL control logic

module pll_ctrl (
    input  logic        clk, rst_n, early,
    input  logic [7:0]  state,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        en_bias, en_dco, band, sel16, div_rst_n,
    output logic [6:0]  coarse,
    output logic [63:0] fine,
    output logic        lock,
    output logic [1:0]  gear
);

    localparam logic [2:0]  SEARCH = 3'd3;
    localparam logic [18:0] MIDDLE = 19'd131072;
    localparam logic [18:0] RECENTRE_LOW = 19'd32768;
    localparam logic [18:0] RECENTRE_HIGH = 19'd229376;

    logic        enable, mode, restart, mode_change, manual, warm, sel16_next, gains_written;
    logic [1:0]  start_gear;
    logic [6:0]  coarse_override;
    logic [18:0] fine_preset, preset, integrator, up_step, down_step;
    logic [3:0]  kp_shift, ki_shift, written_kp_shift, written_ki_shift;
    logic [6:0]  dwell_length, lock_length;
    logic [2:0]  sequence_state;
    logic [7:0]  step_count, gain_count;
    logic [6:0]  best, coarse_next;
    logic [18:0] up_fine, down_fine, second_fine;
    logic [63:0] filter_fine;
    logic        fine_low, calibrated;
    logic        begin_search, search_done, search_fail, start, running, lost;
    logic        recentre_up, recentre_down, recentring, stalled;
    logic [9:0]  recentre_count;
    logic        early_sampled;
    logic signed [4:0] change, change_next;
    logic signed [1:0] slip;

    // Sample the detector on the falling edge, so its clock-to-output never races the rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            early_sampled <= 1'b0;
        else
            early_sampled <= early;
    end

    regs registers (
        .clk, .rst_n,
        .write(reg_we), .address(reg_addr), .write_data(reg_wdata), .read_data(reg_rdata),
        .enable, .mode, .restart, .mode_change, .manual, .warm, .start_gear, .coarse_override, .fine_preset,
        .kp_shift, .ki_shift, .gains_written, .written_kp_shift, .written_ki_shift, .dwell_length, .lock_length,
        .lock, .search_fail, .gear, .sequence_state, .coarse, .integrator, .step_count, .gain_count
    );

    sequencer startup (
        .clk, .rst_n, .enable, .mode, .restart, .mode_change, .manual, .warm,
        .search_done, .search_fail, .lost,
        .state(sequence_state), .begin_search, .start, .running,
        .en_bias, .en_dco, .band, .sel16, .sel16_next, .div_rst_n
    );

    johnson_phase divider_phase (
        .clk, .rst_n, .sel16, .sel16_next, .state, .change, .change_next, .slip
    );

    band_search search (
        .clk, .rst_n, .begin_search, .active(sequence_state == SEARCH), .change, .change_next,
        .load(start && manual), .override(coarse_override),
        .step_up(recentre_up), .step_down(recentre_down),
        .coarse, .coarse_next, .fine_low, .done(search_done), .calibrated, .fail(search_fail), .step_count, .gain_count,
        .best, .up_fine, .down_fine, .second_fine
    );

    carry_steps carries (
        .clk, .rst_n, .load(calibrated), .best, .up_fine, .down_fine, .second_fine, .running, .stalled,
        .recentre_up, .recentre_down, .tracking(gear == 2'd3), .coarse, .coarse_next, .integrator, .up_step, .down_step
    );

    // Hold the fine bank at code 0 for the search's gain count
    assign fine = fine_low ? 64'd0 : filter_fine;

    // Recentre in tracking when the integrator passes 8 or 56
    assign recentre_up = running && !manual && gear == 2'd3 && integrator > RECENTRE_HIGH && coarse != 7'd127;
    assign recentre_down = running && !manual && gear == 2'd3 && integrator < RECENTRE_LOW && coarse != 7'd0;

    // Give up a recentre that has not reached tracking gear in 1024 cycles, because it holds off loss of lock
    assign stalled = recentring && recentre_count == 10'd1023;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recentring <= 1'b0;
            recentre_count <= 10'd0;
        end else if (!running || stalled || gear == 2'd3 && !(recentre_up || recentre_down)) begin
            recentring <= 1'b0;
            recentre_count <= 10'd0;
        end else if (recentre_up || recentre_down) begin
            recentring <= 1'b1;
            recentre_count <= 10'd0;
        end else if (recentring) begin
            recentre_count <= recentre_count + 10'd1;
        end
    end

    // Start from the presets in manual mode and from mid-bank after a search
    assign preset = manual ? fine_preset : MIDDLE;

    loop_filter filter (
        .clk, .rst_n, .start(start || begin_search), .running, .early(early_sampled), .sel16_next,
        .preset(begin_search ? MIDDLE : preset), .start_gear, .kp_shift, .ki_shift, .gains_written,
        .written_kp_shift, .written_ki_shift, .dwell_length,
        .recentre_up, .recentre_down, .up_step, .down_step,
        .integrator, .gear, .fine(filter_fine)
    );

    lock_detect detector (
        .clk, .rst_n, .running, .tracking(gear == 2'd3), .hold(recentring || recentre_up || recentre_down),
        .stalled,
        .early(early_sampled), .window_length(lock_length), .bank_end(fine == 64'd0 || &fine), .slip, .lock, .lost
    );

endmodule
