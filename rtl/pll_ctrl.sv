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

    logic        enable, mode, restart, manual, warm;
    logic [1:0]  start_gear;
    logic [6:0]  coarse_override;
    logic [18:0] fine_preset, integrator;
    logic [3:0]  kp_shift, ki_shift;
    logic [6:0]  dwell_length, lock_length;
    logic [2:0]  sequence_state;
    logic        start, running;
    logic        early_sampled;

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
        .enable, .mode, .restart, .manual, .warm, .start_gear, .coarse_override, .fine_preset,
        .kp_shift, .ki_shift, .dwell_length, .lock_length,
        .lock, .search_fail(1'b0), .gear, .sequence_state, .coarse, .integrator
    );

    sequencer startup (
        .clk, .rst_n, .enable, .mode, .restart, .manual, .warm, .coarse_override,
        .state(sequence_state), .start, .running,
        .en_bias, .en_dco, .band, .sel16, .div_rst_n, .coarse
    );

    loop_filter filter (
        .clk, .rst_n, .start, .running, .early(early_sampled),
        .preset(fine_preset), .start_gear, .kp_shift, .ki_shift, .dwell_length,
        .integrator, .gear, .fine
    );

    lock_detect detector (
        .clk, .rst_n, .running, .tracking(gear == 2'd3), .early(early_sampled),
        .window_length(lock_length), .lock
    );

endmodule
