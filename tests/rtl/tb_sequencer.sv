`timescale 1ps/1ps
// Start-up sequencer testbench

module tb_sequencer;

    harness h();

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] OSCILLATOR = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] LOOP = 3'd4;

    // Read the state field of the status register
    task automatic read_state(output logic [2:0] state);
        logic [15:0] value;
        h.read_register(3'd1, value);
        state = value[6:4];
    endtask

    // Count cycles until a signal rises, up to a limit
    task automatic cycles_until(input int limit, output int cycles, input int which);
        for (cycles = 0; cycles < limit; cycles++) begin
            if ((which == 0 && h.en_dco === 1'b1) || (which == 1 && h.div_rst_n === 1'b1))
                return;
            h.cycle();
        end
    endtask

    initial begin
        logic [15:0] value;
        logic [2:0] state;
        int cycles;

        h.reset();

        $display("sequencer: cold manual start in 4G mode");
        h.write_register(3'd2, 16'd77);
        h.write_register(3'd3, 16'd40);
        h.write_register(3'd4, 16'd0);
        h.write_register(3'd1, 16'd2);
        h.check(h.en_bias === 1'b0, "nothing is enabled before the control write");
        h.write_register(3'd0, 16'b01001);
        h.check(h.en_bias === 1'b0, "the control write acts one edge later");
        h.cycle();
        read_state(state);
        h.check(h.en_bias === 1'b1 && h.en_dco === 1'b0 && state === BIAS, "bias is enabled first");
        cycles_until(200, cycles, 0);
        $display("  oscillator enabled %0d cycles after the bias", cycles);
        h.check(cycles == 125, "the oscillator waits 125 cycles for the bias");
        read_state(state);
        h.check(state === OSCILLATOR && h.band === 1'b1 && h.sel16 === 1'b1 && h.div_rst_n === 1'b0,
                "4G sets band and sel16 with the divider held");
        cycles_until(50, cycles, 1);
        $display("  divider released %0d cycles after the oscillator", cycles);
        h.check(cycles == 16, "the loop waits 16 cycles for the oscillator");
        h.check(h.coarse === 7'd77 && h.gear === 2'd2 && h.code_of(h.fine) == 40, "coarse, gear and fine come from the presets");
        read_state(state);
        h.check(state === LOOP, "status shows the loop state");
        h.read_register(3'd0, value);
        h.check(value === 16'b01001, "control reads back enable and manual");

        $display("sequencer: restart into 3G mode, cold");
        h.write_register(3'd0, 16'b01111);
        h.check(h.div_rst_n === 1'b1, "the loop runs until the restart acts");
        h.cycle();
        h.check(h.div_rst_n === 1'b0 && h.en_dco === 1'b0 && h.en_bias === 1'b1, "a cold restart holds the bias on");
        h.read_register(3'd0, value);
        h.check(value === 16'b01011, "restart reads 0");
        cycles_until(200, cycles, 0);
        h.check(cycles == 125 && h.band === 1'b0 && h.sel16 === 1'b0, "3G clears band and sel16 after the bias wait");

        $display("sequencer: enable without manual starts the band search");
        h.write_register(3'd0, 16'd0);
        h.cycle();
        read_state(state);
        h.check(state === OFF && h.en_bias === 1'b0 && h.en_dco === 1'b0 && h.div_rst_n === 1'b0,
                "a disable turns everything off");
        h.write_register(3'd0, 16'b00001);
        repeat (400) h.cycle();
        read_state(state);
        h.check(state === SEARCH && h.en_dco === 1'b1 && h.div_rst_n === 1'b1,
                "the search counts with the oscillator on and the divider running");
        h.read_register(3'd1, value);
        h.check(value[1] === 1'b0, "search_fail reads 0");

        $display("sequencer: warm start skips both waits");
        h.write_register(3'd0, 16'd0);
        h.cycle();
        h.write_register(3'd0, 16'b11001);
        cycles_until(10, cycles, 1);
        $display("  divider released %0d cycles after the control write", cycles);
        h.check(cycles == 2 && h.en_bias === 1'b1 && h.en_dco === 1'b1, "a warm start releases the divider on the second edge");

        h.finish("tb_sequencer");
    end

endmodule
