`timescale 1ps/1ps
// Locked-loop activity for the power estimate

module power_bench;

    localparam int LOCK_CYCLES = 256;
    localparam int DUMP_CYCLES = 1024;

    harness h();

    // Step the divider's Johnson count at 2 GHz, 16 states a reference period as in lock, with its
    // edges 125 ps clear of the reference's
    logic [7:0] johnson = 8'h00;
    initial begin
        #125;
        forever begin
            johnson = h.div_rst_n === 1'b1 ? {johnson[6:0], ~johnson[7]} : 8'h00;
            h.state = johnson;
            #500;
        end
    end

    initial begin
        int unlocked;
        logic [15:0] lfsr;
        string vcd;

        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("power_bench: +vcd= is required");
            $finish;
        end

        // Start warm in tracking gear and lock on alternating signs
        h.reset();
        h.start_loop(2'd3, 32, 0);
        for (int cycle = 0; cycle < LOCK_CYCLES; cycle++)
            h.decide(cycle % 2 == 0);
        h.check(h.lock === 1'b1, "lock before the recorded window");

        // Record the locked loop on pseudo-random signs from a fixed seed, as a detector sees them
        // around lock
        lfsr = 16'hace1;
        unlocked = 0;
        $dumpfile(vcd);
        $dumpvars(0, h.dut);
        for (int cycle = 0; cycle < DUMP_CYCLES; cycle++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            h.decide(lfsr[0]);
            unlocked += h.lock !== 1'b1;
        end
        $dumpoff;
        h.check(unlocked == 0, "lock holds through the recorded window");
        $display("power_bench: %0d cycles recorded, lock low in %0d", DUMP_CYCLES, unlocked);
        h.finish("power_bench");
    end

endmodule
