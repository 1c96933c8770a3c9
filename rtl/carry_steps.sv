`timescale 1ps/1ps
// Recentre step of each coarse carry

module carry_steps (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  best,
    input  logic [18:0] up_fine,
    input  logic [18:0] down_fine,
    input  logic [18:0] second_fine,
    input  logic        running,
    input  logic        stalled,
    input  logic        recentre_up,
    input  logic        recentre_down,
    input  logic        tracking,
    input  logic [6:0]  coarse,
    input  logic [6:0]  coarse_next,
    input  logic [18:0] integrator,
    output logic [18:0] up_step,
    output logic [18:0] down_step
);

    logic [18:0] steps [7];
    logic [18:0] lowest, origin, moved;
    logic [2:0]  up_carry, down_carry, best_up, best_down, best_second, carry;
    logic [6:0]  up_select, down_select;
    logic        pending, up;

    // Name a carry by the ones below the lowest zero of its lower code; 7 is the top of the bank
    function automatic logic [2:0] trailing_ones(input logic [6:0] code);
        for (int k = 0; k < 7; k++)
            if (!code[k])
                return 3'(k);
        return 3'd7;
    endfunction

    // The carry crossed by a recentre, one-hot, with none at the top of the bank
    function automatic logic [6:0] carry_select(input logic [6:0] code);
        logic [2:0] crossed;
        crossed = trailing_ones(code);
        return crossed == 3'd7 ? 7'd0 : 7'd1 << crossed;
    endfunction

    assign up_carry = trailing_ones(coarse);
    assign down_carry = trailing_ones(coarse - 7'd1);
    assign best_up = trailing_ones(best);
    assign best_down = trailing_ones(best - 7'd1);
    assign best_second = trailing_ones(best[0] ? best - 7'd2 : best + 7'd1);
    assign lowest = best[0] ? down_fine : up_fine;
    assign moved = up ? origin - integrator : integrator - origin;

    // The step of the carry that a recentre up or down crosses, selected by the carries of the
    // coarse code, which are registered from its next value
    always_comb begin
        up_step = 19'd0;
        down_step = 19'd0;
        for (int k = 0; k < 7; k++) begin
            up_step = up_step | ({19{up_select[k]}} & steps[k]);
            down_step = down_step | ({19{down_select[k]}} & steps[k]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_select <= carry_select(7'd64);
            down_select <= carry_select(7'd63);
        end else begin
            up_select <= carry_select(coarse_next);
            down_select <= carry_select(coarse_next - 7'd1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 7; k++)
                steps[k] <= 19'd0;
            pending <= 1'b0;
            carry <= 3'd0;
            up <= 1'b0;
            origin <= 19'd0;
        end else if (load) begin
            // Load the three counted carries, and carry 0 (one of them) for the rest
            for (int k = 0; k < 7; k++)
                steps[k] <= lowest;
            if (best_second != 3'd7)
                steps[best_second] <= second_fine;
            if (best != 7'd127)
                steps[best_up] <= up_fine;
            if (best != 7'd0)
                steps[best_down] <= down_fine;
            pending <= 1'b0;
        end else if (!running || stalled) begin
            pending <= 1'b0;
        end else if (recentre_up || recentre_down) begin
            pending <= 1'b1;
            carry <= recentre_up ? up_carry : down_carry;
            up <= recentre_up;
            origin <= integrator;
        end else if (pending && tracking) begin
            // Keep the integrator's move over the recentre as the step of the carry crossed
            if ((up ? origin > integrator : integrator > origin) && carry != 3'd7)
                steps[carry] <= moved;
            pending <= 1'b0;
        end
    end

endmodule
