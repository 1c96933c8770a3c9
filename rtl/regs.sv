`timescale 1ps/1ps
// Register block

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    output logic        enable,
    output logic        mode,
    output logic        restart,
    output logic        mode_change,
    output logic        manual,
    output logic        warm,
    output logic [1:0]  start_gear,
    output logic [6:0]  coarse_override,
    output logic [18:0] fine_preset,
    output logic [3:0]  kp_shift,
    output logic [3:0]  ki_shift,
    output logic        gains_written,
    output logic [3:0]  written_kp_shift,
    output logic [3:0]  written_ki_shift,
    output logic [6:0]  dwell_length,
    output logic [6:0]  lock_length,

    input  logic        lock,
    input  logic        search_fail,
    input  logic [1:0]  gear,
    input  logic [2:0]  sequence_state,
    input  logic [6:0]  coarse,
    input  logic [18:0] integrator,
    input  logic [7:0]  step_count,
    input  logic [7:0]  gain_count
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] COARSE = 3'd2;
    localparam logic [2:0] FINE_INTEGER = 3'd3;
    localparam logic [2:0] FINE_FRACTION = 3'd4;
    localparam logic [2:0] GAINS = 3'd5;
    localparam logic [2:0] WINDOWS = 3'd6;
    localparam logic [2:0] STEP = 3'd7;

    logic [1:0] dwell_code;
    logic [1:0] lock_code;
    logic [6:0] integer_part;
    logic [11:0] fraction;

    // Code 3 is not defined and is taken as 64 cycles
    function automatic logic [6:0] window_length(input logic [1:0] code);
        case (code)
            2'd0: return 7'd16;
            2'd1: return 7'd32;
            default: return 7'd64;
        endcase
    endfunction

    // A write of the gain shifts at this edge, for the gains that the loop filter registers
    assign gains_written = write && address == GAINS;
    assign written_kp_shift = write_data[3:0];
    assign written_ki_shift = write_data[7:4];

    assign dwell_length = window_length(dwell_code);
    assign lock_length = window_length(lock_code);

    // Write on the reference clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            mode <= 1'b0;
            restart <= 1'b0;
            mode_change <= 1'b0;
            manual <= 1'b0;
            warm <= 1'b0;
            start_gear <= 2'd0;
            coarse_override <= 7'd64;
            fine_preset <= 19'd131072;
            kp_shift <= 4'd5;
            ki_shift <= 4'd11;
            dwell_code <= 2'd1;
            lock_code <= 2'd0;
        end else begin
            restart <= write && address == CONTROL && write_data[2];
            mode_change <= write && address == CONTROL && write_data[1] != mode;
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable <= write_data[0];
                        mode <= write_data[1];
                        manual <= write_data[3];
                        warm <= write_data[4];
                    end
                    STATUS: start_gear <= write_data[1:0];
                    COARSE: coarse_override <= write_data[6:0];
                    FINE_INTEGER: fine_preset[18:12] <= write_data[6:0];
                    FINE_FRACTION: fine_preset[11:0] <= write_data[11:0];
                    GAINS: begin
                        kp_shift <= written_kp_shift;
                        ki_shift <= written_ki_shift;
                    end
                    WINDOWS: begin
                        dwell_code <= write_data[1:0];
                        lock_code <= write_data[3:2];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read back
    assign integer_part = integrator[18:12];
    assign fraction = integrator[11:0];

    always_comb begin
        case (address)
            CONTROL: read_data = {11'd0, warm, manual, 1'b0, mode, enable};
            STATUS: read_data = {9'd0, sequence_state, gear, search_fail, lock};
            COARSE: read_data = {9'd0, coarse};
            FINE_INTEGER: read_data = {9'd0, integer_part};
            FINE_FRACTION: read_data = {4'd0, fraction};
            GAINS: read_data = {8'd0, ki_shift, kp_shift};
            WINDOWS: read_data = {12'd0, lock_code, dwell_code};
            STEP: read_data = {gain_count, step_count};
            default: read_data = 16'd0;
        endcase
    end

endmodule
