`timescale 1ps/1ps
// Reset testbench

module tb_reset;

    harness h();

    int unknown = 0;

    // Count unknown output bits on every register address
    task automatic sweep_outputs(input string when);
        logic [15:0] value;
        int found = 0;
        for (int address = 0; address < 8; address++) begin
            h.read_register(3'(address), value);
            found += h.unknown_bits();
        end
        h.check(found == 0, $sformatf("no unknown output bit %s", when));
        unknown += found;
    endtask

    initial begin
        logic [15:0] value;
        int sum;

        $display("reset: asserted before the first clock edge");
        h.state = 8'h5a;
        #1000;
        sweep_outputs("while reset is asserted");
        h.check(h.en_bias === 1'b0 && h.en_dco === 1'b0 && h.div_rst_n === 1'b0 && h.lock === 1'b0,
                "enables, divider reset and lock are off in reset");

        $display("reset: released");
        h.reset();
        for (int n = 0; n < 16; n++) begin
            sweep_outputs($sformatf("%0d cycles after reset", n));
            h.cycle();
        end
        h.check(h.fine === 64'h0000_0000_ffff_ffff && h.coarse === 7'd64 && h.gear === 2'd0
                && h.band === 1'b1 && h.sel16 === 1'b1,
                "codes reset to mid-bank, gear to acquisition, band and sel16 to 4G");
        h.read_register(3'd5, value);
        h.check(value === 16'h00b5, "gains reset to kp_shift 5 and ki_shift 11");
        h.read_register(3'd6, value);
        h.check(value === 16'h0001, "windows reset to a 32-cycle dwell and a 16-cycle lock window");

        $display("reset: running loop");
        h.start_loop(2'd0, 32, 100);
        for (int n = 0; n < 64; n++) begin
            h.decide(n % 6 < 3);
            sweep_outputs($sformatf("in loop cycle %0d", n));
        end

        $display("reset: asserted while the loop runs");
        #1500;
        h.rst_n = 1'b0;
        #10;
        sweep_outputs("after an asynchronous reset");
        h.check(h.en_bias === 1'b0 && h.div_rst_n === 1'b0 && h.fine === 64'h0000_0000_ffff_ffff && h.gear === 2'd0,
                "an asynchronous reset clears the outputs without a clock edge");
        h.reset();
        sweep_outputs("after the second reset");

        $display("reset_unknown_outputs = %0d", unknown);
        h.finish("tb_reset");
    end

endmodule
