`timescale 1ps/1ps
// Coarse band search by frequency count

module band_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              begin_search,
    input  logic              active,
    input  logic signed [4:0] change,
    input  logic              load,
    input  logic [6:0]        override,
    input  logic              step_up,
    input  logic              step_down,
    output logic [6:0]        coarse,
    output logic              done,
    output logic              fail,
    output logic [7:0]        step_count
);

    localparam logic [1:0] SUCCESSIVE = 2'd0;
    localparam logic [1:0] NEIGHBOURS = 2'd1;
    localparam logic [1:0] STEP = 2'd2;
    localparam logic [1:0] FINISHED = 2'd3;

    // Settle the banks for 8 cycles before each count
    localparam logic [10:0] SETTLE = 11'd8;

    logic [1:0]         phase;
    logic [2:0]         index;
    logic [10:0]        count, last;
    logic signed [15:0] sum, total, first_count, difference;
    logic [15:0]        magnitude, best_magnitude, step_magnitude;
    logic [6:0]         decided, best, trial;
    logic               window_end;

    assign last = SETTLE + (phase == STEP ? 11'd1023 : 11'd255);
    assign window_end = count == last;
    assign total = sum + 16'(change);
    assign magnitude = total < 0 ? 16'(-total) : 16'(total);
    assign difference = total - first_count;
    assign step_magnitude = difference < 0 ? 16'(-difference) : 16'(difference);

    // Choose the code counted next
    always_comb begin
        case (phase)
            SUCCESSIVE: trial = decided | (7'd1 << index);
            NEIGHBOURS:
                if (index == 3'd0)
                    trial = decided == 7'd0 ? 7'd0 : decided - 7'd1;
                else if (index == 3'd1)
                    trial = decided;
                else
                    trial = decided == 7'd127 ? 7'd127 : decided + 7'd1;
            default:
                if (index == 3'd0)
                    trial = best;
                else
                    trial = best == 7'd127 ? 7'd126 : best + 7'd1;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= FINISHED;
            index <= 3'd0;
            count <= 11'd0;
            sum <= 16'sd0;
            first_count <= 16'sd0;
            decided <= 7'd0;
            best <= 7'd64;
            best_magnitude <= 16'd0;
            coarse <= 7'd64;
            done <= 1'b0;
            fail <= 1'b0;
            step_count <= 8'd0;
        end else if (begin_search) begin
            phase <= SUCCESSIVE;
            index <= 3'd6;
            count <= 11'd0;
            sum <= 16'sd0;
            decided <= 7'd0;
            coarse <= 7'd64;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (load) begin
            coarse <= override;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (active && phase != FINISHED) begin
            coarse <= trial;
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
                            phase <= NEIGHBOURS;
                            index <= 3'd0;
                        end else begin
                            index <= index - 3'd1;
                        end
                    end

                    // Keep the nearest of the codes either side
                    NEIGHBOURS: begin
                        if (index == 3'd0 || magnitude < best_magnitude) begin
                            best <= trial;
                            best_magnitude <= magnitude;
                        end
                        if (index == 3'd2) begin
                            phase <= STEP;
                            index <= 3'd0;
                        end else begin
                            index <= index + 3'd1;
                        end
                    end

                    // Measure the step, and fail beyond two steps of residual
                    default: begin
                        if (index == 3'd0) begin
                            first_count <= total;
                            best_magnitude <= magnitude;
                            index <= 3'd1;
                        end else begin
                            phase <= FINISHED;
                            coarse <= best;
                            step_count <= step_magnitude > 16'd255 ? 8'd255 : step_magnitude[7:0];
                            done <= 1'b1;
                            fail <= {best_magnitude, 1'b0} > {step_magnitude, 2'b00};
                        end
                    end
                endcase
            end
        end else begin
            done <= 1'b0;
            if (step_up && coarse != 7'd127)
                coarse <= coarse + 7'd1;
            else if (step_down && coarse != 7'd0)
                coarse <= coarse - 7'd1;
        end
    end

endmodule
