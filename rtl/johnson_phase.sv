`timescale 1ps/1ps
// Feedback divider phase tracker

module johnson_phase (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              sel16,
    input  logic              sel16_next,
    input  logic [7:0]        state,
    output logic signed [4:0] change,
    output logic signed [4:0] change_next,
    output logic signed [1:0] slip
);

    logic [7:0]        first;
    logic [3:0]        position, position_16, position_12, next_16, next_12;
    logic signed [4:0] next_change_16, next_change_12;
    logic signed [1:0] next_slip_16, next_slip_12;

    // Decode a Johnson state of 8 or 6 active stages into its position in the feedback period
    function automatic logic [3:0] position_of(input logic [7:0] bits, input logic [3:0] stages);
        logic [3:0] ones;
        ones = 4'd0;
        for (int k = 0; k < 8; k++)
            if (k < stages)
                ones += {3'd0, bits[k]};
        return bits[0] ? ones : (ones == 4'd0 ? 4'd0 : 4'(2 * stages - ones));
    endfunction

    // Take the change since the last edge modulo the period, into -N/2 to N/2 - 1, and the slip
    // of a whole period
    function automatic logic [6:0] step_of(input logic [3:0] present, input logic [3:0] last,
                                           input logic [3:0] stages);
        logic signed [5:0] raw, advanced;
        logic signed [1:0] wrapped;
        raw = $signed({2'b00, present}) - $signed({2'b00, last});
        if (raw >= $signed({2'b00, stages}))
            raw = raw - $signed({1'b0, stages, 1'b0});
        else if (raw < -$signed({2'b00, stages}))
            raw = raw + $signed({1'b0, stages, 1'b0});
        advanced = $signed({2'b00, last}) + raw;
        wrapped = advanced >= $signed({1'b0, stages, 1'b0}) ? 2'sd1 : (advanced < 0 ? -2'sd1 : 2'sd0);
        return {raw[4:0], wrapped};
    endfunction

    // The position of the synchronised state, decoded a cycle ahead for both divider lengths
    assign position = sel16 ? position_16 : position_12;

    // The change and slip that the next edge presents, against this cycle's position
    assign next_16 = position_of(first, 4'd8);
    assign next_12 = position_of(first, 4'd6);
    assign {next_change_16, next_slip_16} = step_of(next_16, position, 4'd8);
    assign {next_change_12, next_slip_12} = step_of(next_12, position, 4'd6);

    assign change_next = sel16_next ? next_change_16 : next_change_12;

    // Synchronise through two flip-flops, because the state moves on the divider's own clock. The
    // second stage keeps the position decoded for both lengths, so that the length in force at each
    // edge picks its own, and the change and slip for the length after the edge. The decode leaves a
    // first-stage sample over 5 ns to resolve at the slow corner, and the Johnson state changes one
    // stage at a time, so either resolution decodes to one of two neighbouring positions.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 8'd0;
            position_16 <= 4'd0;
            position_12 <= 4'd0;
            change <= 5'sd0;
            slip <= 2'sd0;
        end else begin
            first <= state;
            position_16 <= next_16;
            position_12 <= next_12;
            change <= change_next;
            slip <= sel16_next ? next_slip_16 : next_slip_12;
        end
    end

endmodule
