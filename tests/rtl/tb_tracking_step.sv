`timescale 1ps/1ps
// Tracking integrator step testbench

module tb_tracking_step;

    harness h();

    initial begin
        logic [18:0] previous, present;

        h.reset();

        $display("tracking step: default ki_shift 11");
        h.start_loop(2'd3, 30, 1000);
        h.read_integrator(previous);
        h.check(previous === 19'(30 * 4096 + 1000), "the integrator starts at the preset");
        h.decide(1'b1);
        h.read_integrator(present);
        $display("  early = 1 moves the integrator from %0d to %0d (2^-12 LSB)", previous, present);
        h.check(present === previous - 19'd2, "early = 1 lowers the integrator by 2^-11 LSB");
        previous = present;
        h.decide(1'b0);
        h.read_integrator(present);
        $display("  early = 0 moves the integrator from %0d to %0d", previous, present);
        h.check(present === previous + 19'd2, "early = 0 raises the integrator by 2^-11 LSB");

        $display("tracking step: borrow and carry across the integer part");
        h.start_loop(2'd3, 30, 0);
        h.decide(1'b1);
        h.read_integrator(present);
        h.check(present === 19'(29 * 4096 + 4094), "30.0 steps down to 29 + 4094/4096");
        h.decide(1'b0);
        h.decide(1'b0);
        h.read_integrator(present);
        h.check(present === 19'(30 * 4096 + 2), "two steps up reach 30 + 2/4096");

        $display("tracking step: ki_shift 9 gives 2^-9 LSB");
        h.write_register(3'd5, 16'h95);
        h.start_loop(2'd3, 30, 1000);
        h.decide(1'b1);
        h.read_integrator(present);
        h.check(present === 19'(30 * 4096 + 1000 - 8), "early = 1 lowers the integrator by 8");
        h.write_register(3'd5, 16'hb5);

        $display("tracking step: the fine code follows the integrator");
        h.start_loop(2'd3, 30, 0);
        h.check(h.code_of(h.fine) == 30 && h.is_thermometer(h.fine), "the preset shows as code 30");
        h.decide(1'b0);
        h.check(h.code_of(h.fine) == 30 && h.is_thermometer(h.fine), "30 + 130/4096 gives code 30 on the first cycle");

        $display("tracking step: 3G doubles the default Ki to 2^-10 LSB");
        h.start_loop(2'd3, 30, 1000, 1'b1);
        h.check(h.sel16 === 1'b0, "the loop runs in 3G");
        h.read_integrator(previous);
        h.decide(1'b1);
        h.read_integrator(present);
        $display("  early = 1 moves the integrator from %0d to %0d", previous, present);
        h.check(present === previous - 19'd4, "early = 1 lowers the integrator by 2^-10 LSB in 3G");

        h.finish("tb_tracking_step");
    end

endmodule
