`timescale 1ps/1ps
// Feedback divider phase tracker

module johnson_phase (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              sel16,
    input  logic [7:0]        state,
    output logic signed [4:0] change,
    output logic signed [1:0] slip
);

    logic [7:0]        first, second;
    logic [3:0]        position, previous;
    logic [3:0]        ones, stages;
    logic signed [5:0] raw, advanced;

    // Count the active stages of the synchronised state
    always_comb begin
        stages = sel16 ? 4'd8 : 4'd6;
        ones = 4'd0;
        for (int k = 0; k < 8; k++)
            if (k < stages)
                ones += {3'd0, second[k]};
    end

    // Decode the Johnson state into its position in the feedback period
    assign position = second[0] ? ones : (ones == 4'd0 ? 4'd0 : 4'(2 * stages - ones));

    // Take the change since the last edge modulo the period, into -N/2 to N/2 - 1
    always_comb begin
        raw = $signed({2'b00, position}) - $signed({2'b00, previous});
        if (raw >= $signed({2'b00, stages}))
            raw = raw - $signed({1'b0, stages, 1'b0});
        else if (raw < -$signed({2'b00, stages}))
            raw = raw + $signed({1'b0, stages, 1'b0});
        advanced = $signed({2'b00, previous}) + raw;
    end

    assign change = raw[4:0];
    assign slip = advanced >= $signed({1'b0, stages, 1'b0}) ? 2'sd1 : (advanced < 0 ? -2'sd1 : 2'sd0);

    // Synchronise through two flip-flops, because the state moves on the divider's own clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 8'd0;
            second <= 8'd0;
            previous <= 4'd0;
        end else begin
            first <= state;
            second <= first;
            previous <= position;
        end
    end

endmodule
