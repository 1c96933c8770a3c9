`timescale 1ps/1ps
// Loop bench top for d_cosim

module loop_top #(
    parameter int COARSE = 64,
    parameter int FINE_INT = 32,
    parameter int FINE_FRAC = 0,
    parameter int GEAR = 1,
    parameter int DWELL = 0,
    parameter int LOCK_WINDOW = 0,
    parameter int MODE = 0
) (
    input  logic        clk,
    input  logic        early,
    input  logic [7:0]  state,
    output logic        en_bias,
    output logic        en_dco,
    output logic        band,
    output logic        sel16,
    output logic        div_rst_n,
    output logic [6:0]  coarse,
    output logic [31:0] fine_upper,
    output logic [31:0] fine_lower,
    output logic        lock,
    output logic [1:0]  gear
);

    logic        rst_n;
    logic        reg_we;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic [63:0] fine;

    // Split the fine code into words, because d_cosim orders the words of a wider port low first
    assign fine_upper = fine[63:32];
    assign fine_lower = fine[31:0];

    pll_ctrl control (
        .clk, .rst_n, .early, .state,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en_bias, .en_dco, .band, .sel16, .div_rst_n,
        .coarse, .fine, .lock, .gear
    );

    // Write the presets on consecutive cycles as a user would, then start warm and manual
    initial begin
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 16'd0;
        @(negedge clk);
        rst_n = 1'b1;
        reg_we = 1'b1;
        reg_addr = 3'd2;
        reg_wdata = 16'(COARSE);
        @(negedge clk);
        reg_addr = 3'd3;
        reg_wdata = 16'(FINE_INT);
        @(negedge clk);
        reg_addr = 3'd4;
        reg_wdata = 16'(FINE_FRAC);
        @(negedge clk);
        reg_addr = 3'd1;
        reg_wdata = 16'(GEAR);
        @(negedge clk);
        reg_addr = 3'd6;
        reg_wdata = 16'((LOCK_WINDOW << 2) | DWELL);
        @(negedge clk);
        reg_addr = 3'd0;
        reg_wdata = 16'(5'b11001 | (MODE << 1));
        @(negedge clk);
        reg_we = 1'b0;
    end

endmodule
