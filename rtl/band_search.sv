`timescale 1ps/1ps
// Coarse band search and carry calibration by frequency count

module band_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              begin_search,
    input  logic              active,
    input  logic signed [4:0] change,
    input  logic signed [4:0] change_next,
    input  logic              load,
    input  logic [6:0]        override,
    input  logic              step_up,
    input  logic              step_down,
    output logic [6:0]        coarse,
    output logic [6:0]        coarse_next,
    output logic              fine_low,
    output logic              done,
    output logic              calibrated,
    output logic              fail,
    output logic [7:0]        step_count,
    output logic [7:0]        gain_count,
    output logic [6:0]        best,
    output logic [18:0]       up_fine,
    output logic [18:0]       down_fine,
    output logic [18:0]       second_fine
);

    localparam logic [2:0] SUCCESSIVE = 3'd0;
    localparam logic [2:0] NEIGHBOURS = 3'd1;
    localparam logic [2:0] GAIN = 3'd2;
    localparam logic [2:0] DIVIDE = 3'd3;
    localparam logic [2:0] FINISHED = 3'd4;

    // Settle the banks for 8 cycles before each count
    localparam logic [10:0] SETTLE = 11'd8;
    localparam logic [10:0] SHORT_LAST = SETTLE + 11'd255;
    localparam logic [10:0] LONG_LAST = SETTLE + 11'd1023;
    localparam logic [10:0] HALF_LAST = SETTLE + 11'd511;
    localparam logic [10:0] DIVIDE_LAST = 11'd24;
    localparam logic [18:0] STEP_LIMIT = 19'h7ffff;

    logic [2:0]         phase;
    logic [2:0]         index;
    logic [10:0]        count, last;
    logic signed [15:0] sum, total, negated, first_count, best_count, up_count, down_count, lower, upper, gain;
    logic signed [15:0] up_difference, down_difference, second_difference, second_negated;
    logic [15:0]        best_magnitude, lower_magnitude, upper_magnitude, up, down, second, up_value, down_value;
    logic [15:0]        first_magnitude, total_magnitude, twice_sum, twice_change_up, twice_change_down;
    logic signed [6:0]  twice_above, twice_below;
    logic signed [5:0]  change_below;
    logic               upper_nearer;
    logic [6:0]         decided, trial, above, below;
    logic               window_end, first_above, best_odd;
    logic [24:0]        quotient, quotient_next;
    logic [16:0]        remainder, remainder_next, shifted;
    logic [15:0]        divisor;
    logic [18:0]        quotient_limited;

    function automatic logic [7:0] limited_count(input logic [15:0] value);
        return value > 16'd255 ? 8'd255 : value[7:0];
    endfunction

    function automatic logic [15:0] magnitude_of(input logic signed [15:0] value);
        return value < 0 ? 16'(-value) : 16'(value);
    endfunction

    // x + y + z modulo 2^16 with one carry chain, from their carry-save form
    function automatic logic [15:0] sum_of_three(input logic [15:0] x, input logic [15:0] y, input logic [15:0] z);
        return (x ^ y ^ z) + {(x[14:0] & y[14:0]) | (x[14:0] & z[14:0]) | (y[14:0] & z[14:0]), 1'b0};
    endfunction

    // The last bit of the approximation and the neighbours count 1024 cycles, the second carry 512
    always_comb begin
        case (phase)
            SUCCESSIVE: last = index == 3'd0 ? LONG_LAST : SHORT_LAST;
            NEIGHBOURS: last = index == 3'd2 ? HALF_LAST : LONG_LAST;
            default: last = HALF_LAST;
        endcase
    end

    assign window_end = count == last;
    // The count with this cycle's change, and its negation beside it, so that its magnitude takes
    // one carry chain
    assign total = sum + 16'(change);
    assign negated = ~sum + 16'(change_below);
    assign total_magnitude = total[15] ? negated : total;
    assign above = decided == 7'd127 ? 7'd127 : decided + 7'd1;
    assign best_odd = best[0];

    // Order the counts of d and d + 1
    assign lower = first_above ? total : first_count;
    assign upper = first_above ? first_count : total;
    assign lower_magnitude = first_above ? total_magnitude : first_magnitude;
    assign upper_magnitude = first_above ? first_magnitude : total_magnitude;

    // The upper count is the nearer, compared for either sign of the count beside the first count's
    // registered magnitude
    assign upper_nearer = first_above ? (total[15] ? first_magnitude < negated : first_magnitude < total)
                                      : (total[15] ? negated < first_magnitude : total < first_magnitude);

    assign up_difference = up_count - best_count;
    assign down_difference = best_count - down_count;
    // Twice the count is twice the sum and twice the change: the differences with it take one carry
    // chain each, and the magnitude of the second carry's difference its negation beside it
    assign twice_sum = {sum[14:0], 1'b0};
    assign twice_change_up = 16'(twice_above);
    assign twice_change_down = 16'(twice_below);
    assign second_difference = best_odd ? sum_of_three(down_count, ~twice_sum, twice_change_down)
                                        : sum_of_three(twice_sum, ~up_count, twice_change_up);
    assign second_negated = best_odd ? sum_of_three(twice_sum, ~down_count, twice_change_up)
                                     : sum_of_three(up_count, ~twice_sum, twice_change_down);
    assign gain = sum_of_three(best_count, ~twice_sum, twice_change_down);

    // A code at a bank end has one carry, which stands in for the other
    assign up_value = best == 7'd127 ? down : up;
    assign down_value = best == 7'd0 ? up : down;

    // One restoring division step of a step count over the gain count
    assign shifted = {remainder[15:0], quotient[24]};
    assign remainder_next = shifted >= {1'b0, divisor} ? shifted - {1'b0, divisor} : shifted;
    assign quotient_next = {quotient[23:0], shifted >= {1'b0, divisor}};
    assign quotient_limited = |quotient_next[24:19] ? STEP_LIMIT : quotient_next[18:0];

    // Choose the code counted next
    always_comb begin
        below = 7'd0;
        case (phase)
            SUCCESSIVE: trial = decided | (7'd1 << index);
            NEIGHBOURS:
                if (index == 3'd0) begin
                    trial = first_above ? decided : above;
                end else if (index == 3'd1) begin
                    below = best == 7'd0 ? 7'd0 : best - 7'd1;
                    trial = best == decided ? below : (best == 7'd127 ? 7'd127 : best + 7'd1);
                end else begin
                    below = best < 7'd2 ? 7'd0 : best - 7'd2;
                    trial = best_odd ? below : (best > 7'd125 ? 7'd127 : best + 7'd2);
                end
            default: trial = best;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= FINISHED;
            index <= 3'd0;
            count <= 11'd0;
            sum <= 16'sd0;
            first_count <= 16'sd0;
            first_magnitude <= 16'd0;
            first_above <= 1'b0;
            best_count <= 16'sd0;
            up_count <= 16'sd0;
            down_count <= 16'sd0;
            decided <= 7'd0;
            best <= 7'd64;
            best_magnitude <= 16'd0;
            up <= 16'd0;
            down <= 16'd0;
            second <= 16'd0;
            fine_low <= 1'b0;
            done <= 1'b0;
            calibrated <= 1'b0;
            fail <= 1'b0;
            step_count <= 8'd0;
            gain_count <= 8'd0;
            divisor <= 16'd1;
            quotient <= 25'd0;
            remainder <= 17'd0;
            up_fine <= 19'd0;
            down_fine <= 19'd0;
            second_fine <= 19'd0;
        end else if (begin_search) begin
            phase <= SUCCESSIVE;
            index <= 3'd6;
            count <= 11'd0;
            sum <= 16'sd0;
            decided <= 7'd0;
            fine_low <= 1'b0;
            done <= 1'b0;
            calibrated <= 1'b0;
            fail <= 1'b0;
        end else if (load) begin
            done <= 1'b0;
            calibrated <= 1'b0;
            fail <= 1'b0;
        end else if (phase == DIVIDE) begin
            // Divide while the loop starts, because no recentre can come before the steps are loaded
            done <= 1'b0;
            quotient <= quotient_next;
            remainder <= remainder_next;
            count <= count == DIVIDE_LAST ? 11'd0 : count + 11'd1;

            // Divide the up, down and second steps in turn, 25 cycles each
            if (count == DIVIDE_LAST) begin
                remainder <= 17'd0;
                index <= index + 3'd1;
                if (index == 3'd0) begin
                    up_fine <= quotient_limited;
                    quotient <= {limited_count(down), 17'd0};
                end else if (index == 3'd1) begin
                    down_fine <= quotient_limited;
                    quotient <= {limited_count(second), 17'd0};
                end else begin
                    second_fine <= quotient_limited;
                    phase <= FINISHED;
                    calibrated <= 1'b1;
                end
            end
        end else if (active && phase != FINISHED) begin
            fine_low <= phase == GAIN && !window_end;
            count <= window_end ? 11'd0 : count + 11'd1;

            // Sum the state changes after the settling cycles
            if (count < SETTLE)
                sum <= 16'sd0;
            else
                sum <= window_end ? 16'sd0 : total;

            if (window_end) begin
                case (phase)
                    // Keep the bit while the count is not above the target
                    SUCCESSIVE: begin
                        if (total <= 0)
                            decided <= trial;
                        if (index == 3'd0) begin
                            first_count <= total;
                            first_magnitude <= total_magnitude;
                            first_above <= total > 0;
                            phase <= NEIGHBOURS;
                        end else begin
                            index <= index - 3'd1;
                        end
                    end

                    NEIGHBOURS: begin
                        index <= index + 3'd1;
                        if (index == 3'd0) begin
                            // Keep the nearer of d and d + 1
                            if (upper_nearer) begin
                                best <= above;
                                best_count <= upper;
                                best_magnitude <= upper_magnitude;
                                down_count <= lower;
                            end else begin
                                best <= decided;
                                best_count <= lower;
                                best_magnitude <= lower_magnitude;
                                up_count <= upper;
                            end
                        end else if (index == 3'd1) begin
                            if (best == decided)
                                down_count <= total;
                            else
                                up_count <= total;
                        end else begin
                            // Scale the 512-cycle count of the second carry to 1024 cycles
                            second <= second_difference[15] ? second_negated : second_difference;
                            up <= magnitude_of(up_difference);
                            down <= magnitude_of(down_difference);
                            phase <= GAIN;
                            index <= 3'd0;
                        end
                    end

                    // Take the fine gain over 32 units, end the search and start the division of the up step
                    default: begin
                        phase <= DIVIDE;
                        index <= 3'd0;
                        done <= 1'b1;
                        fail <= {best_magnitude, 1'b0} > {up_value, 2'b00} || gain < 16'sd1;
                        up <= up_value;
                        down <= down_value;
                        step_count <= limited_count(up_value);
                        gain_count <= gain < 0 ? 8'd0 : limited_count(gain);
                        divisor <= gain < 16'sd1 ? 16'd1 : gain;
                        quotient <= {limited_count(up_value), 17'd0};
                        remainder <= 17'd0;
                    end
                endcase
            end
        end else begin
            done <= 1'b0;
            calibrated <= 1'b0;
        end
    end

    // The coarse code: the search's trial, the override on a manual start, and a recentre's step
    // while the loop runs; the carry steps take its next value
    always_comb begin
        if (begin_search)
            coarse_next = 7'd64;
        else if (load)
            coarse_next = override;
        else if (active && phase != FINISHED && phase != DIVIDE)
            coarse_next = trial;
        else if (step_up && coarse != 7'd127)
            coarse_next = coarse + 7'd1;
        else if (step_down && coarse != 7'd0)
            coarse_next = coarse - 7'd1;
        else
            coarse_next = coarse;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            coarse <= 7'd64;
        else
            coarse <= coarse_next;
    end

    // 1 - change, 1 + 2 change and 1 - 2 change, registered from the next change
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            change_below <= 6'sd1;
            twice_above <= 7'sd1;
            twice_below <= 7'sd1;
        end else begin
            change_below <= 6'sd1 - 6'(change_next);
            twice_above <= 7'sd1 + 7'(2 * change_next);
            twice_below <= 7'sd1 - 7'(2 * change_next);
        end
    end

endmodule
