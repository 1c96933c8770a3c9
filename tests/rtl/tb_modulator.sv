`timescale 1ps/1ps
// Delta-sigma modulator testbench

module tb_modulator;

    harness h();

    // Alternate the signs for 4096 decisions from the loop start and sum the code.
    // In tracking gear the pair (+, -) holds the proportional path at the preset minus 1/4096 on
    // average, and (-, +) at the preset plus 1/4096. Over 4096 cycles the accumulator returns to
    // zero, so the code sum equals the mean proportional value exactly.
    task automatic measure(input int integer_part, input int fraction, input logic first);
        longint sum = 0;
        longint expected = longint'(integer_part) * 4096 + fraction + (first ? -1 : 1);
        longint target = longint'(integer_part) * 4096 + fraction;
        h.start_loop(2'd3, integer_part, fraction);
        for (int n = 0; n < 4096; n++) begin
            h.decide(n % 2 == 0 ? first : !first);
            sum += h.code_of(h.fine);
        end

        // Compare in units of 1/4096, where the mean code times 4096 is the sum
        $display("  mean code %0.6f, error against %0d + %0d/4096 is %0d/4096", sum / 4096.0, integer_part,
                 fraction, sum - target);
        h.check(sum == expected, $sformatf("code sum %0d equals %0d", sum, expected));
        h.check(sum - target <= 1 && target - sum <= 1, "mean code within 1/4096 of the preset");
    endtask

    initial begin
        h.reset();

        $display("modulator: 20 + 1025/4096, signs + - + -");
        measure(20, 1025, 1'b1);

        $display("modulator: 41 + 3000/4096, signs - + - +");
        measure(41, 3000, 1'b0);

        $display("modulator: 7 + 1/4096, signs - + - +");
        measure(7, 1, 1'b0);

        h.finish("tb_modulator");
    end

endmodule
