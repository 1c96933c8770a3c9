`timescale 1ps/1ps
// Fine code saturation testbench

module tb_saturation;

    harness h();

    // Drive one sign for a count of decisions, checking the code at every edge
    task automatic hold_sign(input logic value, input int decisions, output int last_code);
        int previous = h.code_of(h.fine);
        int largest_jump = 0;
        for (int n = 0; n < decisions; n++) begin
            h.decide(value);
            last_code = h.code_of(h.fine);
            h.check(h.is_thermometer(h.fine), $sformatf("valid thermometer after decision %0d", n));
            h.check(!(previous == 64 && last_code == 0) && !(previous == 0 && last_code == 64),
                    $sformatf("no wrap between 0 and 64 after decision %0d", n));
            if (last_code - previous > largest_jump)
                largest_jump = last_code - previous;
            if (previous - last_code > largest_jump)
                largest_jump = previous - last_code;
            previous = last_code;
        end
        $display("  largest code step %0d, final code %0d", largest_jump, last_code);
        h.check(largest_jump <= 18, "no code step beyond Kp + Ki + 1");
    endtask

    initial begin
        logic [18:0] integrator;
        int code;

        h.reset();

        $display("saturation: early = 1 from 1.5 in acquisition gear");
        h.start_loop(2'd0, 1, 2048);
        hold_sign(1'b1, 300, code);
        h.read_integrator(integrator);
        h.check(integrator === 19'd0 && code == 0, "the integrator and code rest at 0");
        h.check(h.gear === 2'd0, "equal signs never hand on");

        $display("saturation: early = 0 from 62.75 in acquisition gear");
        h.start_loop(2'd0, 62, 3072);
        hold_sign(1'b0, 300, code);
        h.read_integrator(integrator);
        h.check(integrator === 19'(64 * 4096) && code == 64, "the integrator and code rest at 64.0");
        h.check(h.fine === {64{1'b1}}, "every fine bit is set at 64");

        // Walk the ends in settling gear, because the acquisition integrator holds through a long run
        $display("saturation: sign reversal at each end in settling gear");
        h.start_loop(2'd1, 64, 0);
        hold_sign(1'b1, 1100, code);
        h.check(code == 0, "the code falls from 64 to 0 without wrapping");
        hold_sign(1'b0, 1100, code);
        h.check(code == 64, "the code rises from 0 to 64 without wrapping");

        $display("saturation: presets above 64.0");
        h.start_loop(2'd0, 100, 5);
        h.read_integrator(integrator);
        h.check(integrator === 19'(64 * 4096), "a preset of 100 is limited to 64.0");
        h.start_loop(2'd0, 64, 1);
        h.read_integrator(integrator);
        h.check(integrator === 19'(64 * 4096), "a preset of 64 + 1/4096 is limited to 64.0");

        h.finish("tb_saturation");
    end

endmodule
