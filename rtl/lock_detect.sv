`timescale 1ps/1ps
// Lock detector

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       running,
    input  logic       tracking,
    input  logic       early,
    input  logic [6:0] window_length,
    output logic       lock
);

    logic [6:0]        count;
    logic signed [7:0] sum, sum_next;
    logic [7:0]        magnitude;
    logic              window_end;

    // Sum the signs over the lock window
    assign sum_next = sum + (early ? 8'sd1 : -8'sd1);
    assign magnitude = sum_next < 0 ? 8'(-sum_next) : 8'(sum_next);
    assign window_end = count >= window_length - 7'd1;

    // Lock stays asserted until the loop stops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            count <= 7'd0;
            sum <= 8'sd0;
        end else if (!running) begin
            lock <= 1'b0;
            count <= 7'd0;
            sum <= 8'sd0;
        end else if (!tracking) begin
            count <= 7'd0;
            sum <= 8'sd0;
        end else if (window_end) begin
            count <= 7'd0;
            sum <= 8'sd0;
            if (magnitude <= {1'b0, window_length >> 2})
                lock <= 1'b1;
        end else begin
            count <= count + 7'd1;
            sum <= sum_next;
        end
    end

endmodule
