`timescale 1ps/1ps
// Gear hand-on testbench

module tb_hand_on;

    harness h();

    initial begin
        int sum, decisions;
        logic [18:0] integrator;

        h.reset();

        $display("hand-on: 8 sign changes, no net motion");
        h.start_loop(2'd0, 32, 0);
        h.feed("+++----++++----++++----++++---", sum);
        h.feed("-", sum);
        h.check(h.gear === 2'd0, "no hand-on before the window ends");
        h.feed("+", sum);
        h.check(h.gear === 2'd1, "acquisition hands on to settling at the end of the window");

        $display("hand-on: a run of 13 equal signs, no net motion");
        h.start_loop(2'd0, 32, 0);
        h.feed("+++++++++++++-------------+-+-+-", sum);
        h.check(sum == 0 && h.gear === 2'd0, "a run of 13 in the window does not hand on");

        $display("hand-on: runs of 8 equal signs, no net motion");
        h.start_loop(2'd0, 32, 0);
        h.feed("++++++++--------+-+-+-+-+-+-+-+-", sum);
        h.check(sum == 0 && h.gear === 2'd1, "runs of 8 hand on");

        $display("hand-on: a run of 9 equal signs restarts the window");
        h.start_loop(2'd0, 32, 0);
        h.feed("+-+-+++++++++-+-+-+-+-+-+-+-+-+-", sum);
        h.check(h.gear === 2'd0, "no hand-on 32 cycles after the start");
        h.feed("+-+-+-+-+-+-", sum);
        h.check(h.gear === 2'd0, "no hand-on 31 cycles after the run");
        h.feed("+", sum);
        h.check(h.gear === 2'd1, "hand-on 32 cycles after the run");

        // The previous run ended on -, so the first + here must not count as a change
        $display("hand-on: one sign change in a 16-cycle dwell, no net motion");
        h.write_register(3'd6, 16'b0100);
        h.start_loop(2'd0, 32, 0);
        h.feed("++++++++--------", sum);
        h.check(sum == 0 && h.gear === 2'd0, "one change in the window does not hand on");
        h.write_register(3'd6, 16'b0101);

        $display("hand-on: 8 sign changes, motion of exactly half the next Kp");
        h.start_loop(2'd0, 32, 0);
        h.feed("++++----++++----++++----++++---+", sum);
        h.check(sum == 2 && h.gear === 2'd1, "a motion of 1 LSB hands on to settling");

        // The proportional path averages 32 - 0.5 x 70 / 32 - 16 x 4 / 32 = 28.90625 over this window
        $display("hand-on: 8 sign changes, net sum of 4");
        h.start_loop(2'd0, 32, 0);
        h.feed("++++----++++----++++----++++--++", sum);
        h.read_integrator(integrator);
        h.check(sum == 4 && h.gear === 2'd1, "a net sum of 4 hands on to settling");
        h.check(integrator === 19'd118400, "the integrator takes the window's mean of the proportional path");

        $display("hand-on: motion of exactly half the next Kp in a 16-cycle dwell");
        h.write_register(3'd6, 16'b0100);
        h.start_loop(2'd0, 32, 0);
        h.feed("++++----++++---+", sum);
        h.read_integrator(integrator);
        h.check(sum == 2 && h.gear === 2'd1, "a motion of 1 LSB in 16 cycles hands on");
        h.check(integrator === 19'd118528, "the integrator takes the 16-cycle mean, 28.9375");
        h.write_register(3'd6, 16'b0101);

        $display("hand-on: the acquisition integrator holds through a run over 12");
        h.start_loop(2'd0, 32, 0);
        h.feed("++++++++++++++++++++", sum);
        h.read_integrator(integrator);
        h.check(integrator === 19'(26 * 4096), "20 equal signs move the integrator by 12 Ki only");
        h.feed("-", sum);
        h.read_integrator(integrator);
        h.check(integrator === 19'(26 * 4096 + 2048), "the next sign change integrates again");
        h.start_loop(2'd1, 32, 0);
        h.feed("++++++++++++++++++++", sum);
        h.read_integrator(integrator);
        h.check(integrator === 19'(32 * 4096 - 20 * 256), "settling integrates through a long run");

        $display("hand-on: settling to narrowing and narrowing to tracking");
        h.start_loop(2'd1, 32, 0);
        h.feed("+++----++++----++++----++++----+", sum);
        h.check(h.gear === 2'd2, "settling hands on to narrowing");
        h.feed("----++++----++++----++++----++++", sum);
        h.check(h.gear === 2'd3, "narrowing hands on to tracking");
        h.feed("++++----++++----++++----++++----", sum);
        h.check(h.gear === 2'd3, "tracking is the last gear");

        for (int phase = 0; phase < 6; phase++) begin
            $display("hand-on: period-six pattern + + + - - - from phase %0d", phase);
            h.start_loop(2'd0, 32, 0);
            for (decisions = 0; decisions < 320 && h.gear === 2'd0; decisions++)
                h.decide((decisions + phase) % 6 < 3);
            $display("  gear %0d after %0d decisions", h.gear, decisions);
            h.check(h.gear === 2'd1, "the period-six limit cycle hands on to settling");
            h.check(decisions <= 96 && decisions % 32 == 0, "hand-on at the end of one of the first three windows");
        end

        $display("hand-on: period-six pattern with a 16-cycle dwell");
        h.write_register(3'd6, 16'b0100);
        h.start_loop(2'd0, 32, 0);
        for (decisions = 0; decisions < 160 && h.gear === 2'd0; decisions++)
            h.decide(decisions % 6 < 3);
        $display("  gear %0d after %0d decisions", h.gear, decisions);
        h.check(h.gear === 2'd1 && decisions <= 48 && decisions % 16 == 0, "hand-on within three 16-cycle windows");

        h.finish("tb_hand_on");
    end

endmodule
