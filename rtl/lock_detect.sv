`timescale 1ps/1ps
// Lock and loss-of-lock detector

module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              running,
    input  logic              tracking,
    input  logic              hold,
    input  logic              stalled,
    input  logic              early,
    input  logic [6:0]        window_length,
    input  logic              bank_end,
    input  logic signed [1:0] slip,
    output logic              lock,
    output logic              lost
);

    // Two sign changes in a window show that the phase crossed the detector both ways
    localparam logic [6:0] LOCK_CHANGES = 7'd2;
    localparam logic [8:0] BANK_END_LAST = 9'd255;

    logic [6:0]        count, changes;
    logic [8:0]        bank_end_count;
    logic signed [3:0] difference, difference_next;
    logic              previous_early, have_previous, window_end;
    logic [8:0]        following [2], next;

    assign window_end = count >= window_length - 7'd1;
    assign difference_next = difference + 4'(slip);

    // Drop lock on a feedback edge difference of two, a fine code held at a bank end or a stalled recentre
    assign lost = running && (stalled || !hold
                  && ((lock && (difference_next >= 4'sd2 || difference_next <= -4'sd2))
                      || (bank_end && bank_end_count >= BANK_END_LAST)));

    // The lock flag, the sign changes and the previous decision for each value of the decision,
    // from the registers alone; the decision, sampled on the falling edge, selects between them
    // just before the flip-flops
    for (genvar e = 0; e < 2; e++) begin : branch
        localparam logic DECISION = e == 1;
        logic [6:0] changes_next;

        assign changes_next = changes + {6'd0, have_previous && previous_early != DECISION};

        always_comb begin
            if (!running || lost)
                following[e] = {1'b0, 7'd0, previous_early};
            else if (!tracking || hold)
                following[e] = {lock, 7'd0, DECISION};
            else if (window_end)
                following[e] = {lock || changes_next >= LOCK_CHANGES, 7'd0, DECISION};
            else
                following[e] = {lock, changes_next, DECISION};
        end
    end

    late_select #(.WIDTH(9)) decision (
        .select(early), .if_clear(following[0]), .if_set(following[1]), .selected(next)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {lock, changes, previous_early} <= {1'b0, 7'd0, 1'b0};
        else
            {lock, changes, previous_early} <= next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 7'd0;
            have_previous <= 1'b0;
            bank_end_count <= 9'd0;
            difference <= 4'sd0;
        end else if (!running || lost) begin
            count <= 7'd0;
            have_previous <= 1'b0;
            bank_end_count <= 9'd0;
            difference <= 4'sd0;
        end else begin
            have_previous <= 1'b1;
            bank_end_count <= bank_end && !hold ? bank_end_count + 9'd1 : 9'd0;

            // Count edges from the cycle that raises lock, limited to two while a recentre holds it off
            if (!lock)
                difference <= 4'sd0;
            else if (difference_next > 4'sd2)
                difference <= 4'sd2;
            else if (difference_next < -4'sd2)
                difference <= -4'sd2;
            else
                difference <= difference_next;

            // Count the window in tracking; the lock flag rises at its end on two sign changes
            if (!tracking || hold || window_end)
                count <= 7'd0;
            else
                count <= count + 7'd1;
        end
    end

endmodule
