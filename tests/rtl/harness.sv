`timescale 1ps/1ps
// Testbench harness for pll_ctrl

module harness;

    localparam int PERIOD = 8000;
    // The detector output settles 1 ns after the rising reference edge
    localparam int CLOCK_TO_OUTPUT = 1000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        early = 1'b0;
    logic [7:0]  state = 8'h00;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        en_bias, en_dco, band, sel16, div_rst_n;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic        lock;
    logic [1:0]  gear;

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Assert reset at power-up with an edge, so the flip-flops clear before the first clock
    initial #1 rst_n = 1'b0;

    pll_ctrl dut (
        .clk, .rst_n, .early, .state,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en_bias, .en_dco, .band, .sel16, .div_rst_n,
        .coarse, .fine, .lock, .gear
    );

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic cycle();
        @(posedge clk);
        #(CLOCK_TO_OUTPUT);
    endtask

    task automatic reset();
        rst_n = 1'b0;
        early = 1'b0;
        reg_we = 1'b0;
        repeat (3) cycle();
        rst_n = 1'b1;
        cycle();
    endtask

    task automatic write_register(input logic [2:0] address, input logic [15:0] value);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = value;
        cycle();
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] value);
        reg_addr = address;
        #10;
        value = reg_rdata;
    endtask

    task automatic read_integrator(output logic [18:0] value);
        logic [15:0] integer_part, fraction;
        read_register(3'd3, integer_part);
        read_register(3'd4, fraction);
        value = {integer_part[6:0], fraction[11:0]};
    endtask

    // Start the loop warm from presets, restarting whatever runs
    task automatic start_loop(input logic [1:0] start_gear, input int integer_part, input int fraction,
                              input logic mode = 1'b0);
        logic held = 1'b0;
        write_register(3'd3, 16'(integer_part));
        write_register(3'd4, 16'(fraction));
        write_register(3'd1, {14'd0, start_gear});
        write_register(3'd0, {11'd0, 1'b1, 1'b1, 1'b1, mode, 1'b1});

        // Wait for the divider reset to be held and then released
        for (int waited = 0; waited < 8 && !(held && div_rst_n === 1'b1); waited++) begin
            held |= div_rst_n === 1'b0;
            if (!(held && div_rst_n === 1'b1))
                cycle();
        end
        check(held && div_rst_n === 1'b1, "the loop restarts within 8 cycles of a warm start");
    endtask

    // Feed one detector decision and wait for the rising edge that uses it
    task automatic decide(input logic value);
        early = value;
        cycle();
    endtask

    // Feed a sign pattern written as '+' (early = 1) and '-' (early = 0), returning the sign sum
    task automatic feed(input string signs, output int sum);
        sum = 0;
        for (int k = 0; k < signs.len(); k++) begin
            decide(signs[k] == "+");
            sum += signs[k] == "+" ? 1 : -1;
        end
    endtask

    function automatic int code_of(input logic [63:0] bits);
        int count = 0;
        for (int k = 0; k < 64; k++)
            count += bits[k] === 1'b1;
        return count;
    endfunction

    function automatic logic is_thermometer(input logic [63:0] bits);
        int count = code_of(bits);
        for (int k = 0; k < 64; k++)
            if (bits[k] !== (k < count))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic int unknown_bits();
        logic [94:0] outputs = {reg_rdata, en_bias, en_dco, band, sel16, div_rst_n, coarse, fine, lock, gear};
        int count = 0;
        for (int k = 0; k < 95; k++)
            count += outputs[k] !== 1'b0 && outputs[k] !== 1'b1;
        return count;
    endfunction

    task automatic finish(input string bench);
        $display("%s: PASS %0d FAIL %0d", bench, passed, failed);
        $finish;
    endtask

endmodule
