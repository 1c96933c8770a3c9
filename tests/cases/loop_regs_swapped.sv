// Register block, other window lengths and unequal reset values

    function automatic logic [6:0] window_length(input logic [1:0] code);
        case (code)
            2'd0: return 7'd24;
            2'd1: return 7'd48;
            default: return 7'd96;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_gear <= 2'd0;
            dwell_code <= 2'd0;
            lock_code <= 2'd2;
        end else if (write && address == WINDOWS) begin
            dwell_code <= write_data[1:0];
            lock_code <= write_data[3:2];
        end
    end
