`timescale 1ps/1ps
// Gain write while the loop runs: the loop filter registers its gains from the shifts after each
// edge, so a write takes effect on the decision after it

module tb_gain_write;

    harness h();

    initial begin
        logic [18:0] previous, present;

        h.reset();

        $display("gain write: ki_shift 11 to 9 in tracking gear");
        h.start_loop(2'd3, 30, 1000);
        h.decide(1'b1);
        h.read_integrator(previous);
        h.check(previous === 19'(30 * 4096 + 998), "early = 1 lowers the integrator by 2 before the write");

        // The cycle of the write still steps by the old Ki, the next by the new one
        h.write_register(3'd5, 16'h95);
        h.read_integrator(present);
        h.check(present === previous - 19'd2, "the decision at the write steps by 2");
        previous = present;
        h.decide(1'b1);
        h.read_integrator(present);
        $display("  early = 1 after the write moves the integrator from %0d to %0d", previous, present);
        h.check(present === previous - 19'd8, "the decision after the write steps by 8");

        $display("gain write: kp_shift 5 to 0 in tracking gear");
        h.write_register(3'd5, 16'hb5);
        h.start_loop(2'd3, 30, 0);

        // 30.0 less Kp + Ki (130) is 29 + 3966/4096: code 29, and the accumulator keeps 3966
        h.early = 1'b1;
        h.write_register(3'd5, 16'hb0);
        h.check(h.code_of(h.fine) == 29, "the decision at the write takes Kp = 1/32 LSB: code 29");

        // 29 + 4092/4096 less 4098 is 28 + 4090/4096, and the accumulator's carry gives code 29;
        // the old Kp would have given 29 + 3962/4096 and code 30
        h.decide(1'b1);
        $display("  early = 1 after the write gives code %0d", h.code_of(h.fine));
        h.check(h.code_of(h.fine) == 29, "the decision after the write takes Kp = 1 LSB: code 29");
        h.write_register(3'd5, 16'hb5);

        h.finish("tb_gain_write");
    end

endmodule
