`timescale 1ps/1ps
// Loop trace from a recorded sign sequence

module trace_loop;

    harness h();

    initial begin
        string signs_file, trace_file;
        int integer_part, fraction, start_gear, windows, signs, trace, early, cycles;
        logic [18:0] integrator;

        if (!$value$plusargs("signs=%s", signs_file) || !$value$plusargs("trace=%s", trace_file)) begin
            $display("trace_loop: +signs= and +trace= are required");
            $finish;
        end
        if (!$value$plusargs("integer=%d", integer_part)) integer_part = 32;
        if (!$value$plusargs("fraction=%d", fraction)) fraction = 0;
        if (!$value$plusargs("gear=%d", start_gear)) start_gear = 0;
        if (!$value$plusargs("windows=%d", windows)) windows = 5;

        signs = $fopen(signs_file, "r");
        trace = $fopen(trace_file, "w");
        if (signs == 0 || trace == 0) begin
            $display("trace_loop: cannot open %s or %s", signs_file, trace_file);
            $finish;
        end

        // Start warm from the presets
        h.reset();
        h.write_register(3'd6, 16'(windows));
        h.start_loop(2'(start_gear), integer_part, fraction);

        // Feed one sign a cycle and log the state after each edge
        cycles = 0;
        while ($fscanf(signs, "%d\n", early) == 1) begin
            h.decide(early != 0);
            h.read_integrator(integrator);
            $fwrite(trace, "%0d %0d %0d %0d\n", h.code_of(h.fine), h.gear, h.lock, integrator);
            cycles++;
        end
        $fclose(trace);
        $display("trace_loop: %0d cycles", cycles);
        h.finish("trace_loop");
    end

endmodule
