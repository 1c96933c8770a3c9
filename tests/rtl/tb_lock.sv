`timescale 1ps/1ps
// Lock detector testbench

module tb_lock;

    harness h();

    initial begin
        int sum;

        h.reset();

        // Run the 32-cycle cases with both windows at 32 cycles
        h.write_register(3'd6, 16'b0101);

        $display("lock: alternating signs from a tracking start");
        h.start_loop(2'd3, 32, 0);
        h.feed("+-+-+-+-+-+-+-+-+-+-+-+-+-+-+-+", sum);
        h.check(h.lock === 1'b0, "no lock before the window ends");
        h.feed("-", sum);
        h.check(h.lock === 1'b1, "lock after one 32-cycle window");
        h.feed("++++++++++++++++++++++++++++++++++++++++++++++++++++++++++++++++", sum);
        h.check(h.lock === 1'b1, "lock stays asserted");

        $display("lock: equal signs");
        h.start_loop(2'd3, 32, 0);
        h.check(h.lock === 1'b0, "a restart drops lock");
        for (int window = 0; window < 4; window++)
            h.feed("++++++++++++++++++++++++++++++++", sum);
        h.check(h.lock === 1'b0, "no lock in four windows of equal signs");

        $display("lock: sign changes at the limit");
        h.start_loop(2'd3, 32, 0);
        h.feed("++++++++++++++++++++------------", sum);
        h.check(h.lock === 1'b0, "one sign change in 32 does not lock");
        h.start_loop(2'd3, 32, 0);
        h.feed("++++++++++++++++++++--------++++", sum);
        h.check(sum == 16 && h.lock === 1'b1, "two sign changes in 32 lock, with a sum of 16");
        h.start_loop(2'd3, 32, 0);
        h.feed("--------------------++++++++----", sum);
        h.check(sum == -16 && h.lock === 1'b1, "two sign changes lock with a sum of -16");

        $display("lock: only in tracking gear");
        h.start_loop(2'd2, 32, 0);
        h.feed("+-+-+-+-+-+-+-+-", sum);
        h.check(h.gear === 2'd3 && h.lock === 1'b0, "the narrowing window does not count toward lock");
        h.feed("+-+-+-+-+-+-+-+-+-+-+-+-+-+-+-+", sum);
        h.check(h.lock === 1'b0, "no lock before a whole tracking window");
        h.feed("-", sum);
        h.check(h.lock === 1'b1, "lock after one tracking window");

        $display("lock: 16-cycle lock window");
        h.write_register(3'd6, 16'b0001);
        h.start_loop(2'd3, 32, 0);
        h.feed("+-+-+-+-+-+-+-+", sum);
        h.check(h.lock === 1'b0, "no lock before the 16-cycle window ends");
        h.feed("-", sum);
        h.check(h.lock === 1'b1, "lock after one 16-cycle window");

        $display("lock: disable");
        h.write_register(3'd0, 16'd0);
        h.cycle();
        h.check(h.lock === 1'b0 && h.div_rst_n === 1'b0, "a disable drops lock and resets the divider");

        h.finish("tb_lock");
    end

endmodule
