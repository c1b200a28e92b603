`timescale 1ns/1ps

module zamtic_logic_test;

    localparam real PERIOD = 4000.0;
    localparam real STEP = 1.6e-3;
    localparam real GAIN = 2.0;
    localparam real INPUT = 20e-3;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic [4:0] trim = 5'd16;
    real inp = 0.9 + INPUT / 2;
    real inn = 0.9 - INPUT / 2;
    real outp, outn;
    logic ready;

    int failures = 0;
    int checks = 0;
    realtime last_rise = -1e9, last_release = -1e9, disabled_at = -1e9;
    int falls_since_enable = 0;
    int edges_at_enable = 0;

    // sequencing-only parameters: unit sampling, a gain of two, a 1.6 mV step, no distortion
    zamtic_channel #(
        .SAMPLE_A1(1.0), .HELD_B1(GAIN), .TRIM_STEP(STEP)
    ) dut (.clk, .en, .trim, .inp, .inn, .outp, .outn, .ready);

    int COUNT;
    initial COUNT = dut.control.READY_CYCLES;

    // clk rises at 2 us and every 4 us after; high is the sample phase
    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("failed at %0t: %s", $realtime, what);
        end
    endtask

    // edges
    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) if (en === 1'b1) falls_since_enable++;
    always @(negedge dut.input_reset) last_release = $realtime;
    always @(posedge en) begin
        falls_since_enable = 0;
        edges_at_enable = dut.amplify_edges;
    end
    always @(negedge en) disabled_at = $realtime;

    // no output of the logic moves within 100 ns of a clk rise, where the phase generator takes en
    always @(ready or dut.code) begin
        if (en === 1'b1 && $realtime - last_rise < 100.0)
            check(0, "a logic output moved within 100 ns of a clk rise");
    end

    // ready rises at a clk fall, a counted number of falls after enable, once a whole sample was taken
    always @(posedge ready) begin
        check(!clk, "ready rose while clk was high");
        check(falls_since_enable == COUNT + 2,
               $sformatf("ready rose %0d clk falls after enable, not %0d", falls_since_enable, COUNT + 2));
        check(dut.amplify_edges > edges_at_enable, "ready rose before a whole sample was taken");
    end

    // ready falls with en, and only then
    always @(negedge ready) check(en !== 1'b1 && $realtime - disabled_at < 1.0, "ready fell while en was high");
    always @(negedge en) #1 begin
        check(ready === 1'b0, "ready still high 1 ns after en fell");
        check(dut.code === 5'd16, "trim register not cleared to 16 with en low");
        check(outp == outn, "outputs not idle with en low");
    end

    // the trim register moves only as the input reset releases
    always @(dut.code) begin
        if (en === 1'b1)
            check($realtime - last_release < 5.0, "the trim register moved away from the input reset's release");
    end

    // the output of an amplify phase, 10 ns before its end
    task automatic read_output(input int code, input string what);
        real difference, wanted;
        @(negedge clk);
        #(PERIOD / 2 - 10.0);
        difference = outp - outn;
        wanted = GAIN * (INPUT + STEP * (code - 16));
        check(ready === 1'b1, {what, ": ready low at the reading"});
        check(difference - wanted < 1e-5 && wanted - difference < 1e-5,
               $sformatf("%s: output %.5f V, but code %0d gives %.5f V", what, difference, code, wanted));
    endtask

    task automatic enable_at(input realtime offset, input bit after_rise, input int code, input string what);
        if (after_rise) @(posedge clk);
        else @(negedge clk);
        #(offset);
        trim = code;
        en = 1'b1;
        @(posedge ready);
        read_output(code, {what, ", first reading"});
    endtask

    task automatic disable_at(input realtime offset);
        @(posedge clk);
        #(offset);
        en = 1'b0;
        #(2 * PERIOD);
        check(ready === 1'b0, "ready rose with en low");
        check(dut.code === 5'd16, "the trim register loaded with en low");
    endtask

    initial begin
        // power-up, en low for two cycles
        #5 en = 1'b0;
        #(2 * PERIOD);
        check(ready === 1'b0 && dut.code === 5'd16 && outp == outn, "not idle after power-up with en low");

        // enable in the amplify phase with code 20 on the pins
        enable_at(1000.0, 0, 20, "enable in the amplify phase");
        read_output(20, "second reading");

        // pins changed in the middle of the hold: this amplify phase keeps the old code
        @(negedge clk) #1000.0 trim = 5'd10;
        #(PERIOD / 2 - 1000.0 - 10.0);
        check(dut.applied_code == 5'd20, "a pin change in the hold reached the array");
        check((outp - outn) - GAIN * (INPUT + STEP * 4) < 1e-5 && GAIN * (INPUT + STEP * 4) - (outp - outn) < 1e-5,
               "the reading of the hold in which the pins moved is not the old code's");
        read_output(10, "the reading after a change in the hold");

        // pins changed in the sample phase before the release load there; after it, next cycle
        @(posedge clk) #100.0 trim = 5'd3;
        read_output(3, "pins set before the input reset released");
        @(posedge clk) #1000.0 trim = 5'd29;
        read_output(3, "pins set after the input reset released");
        read_output(29, "the cycle after that");

        // disable in the sample phase, enable 2 ns before and after a clk rise and near a fall
        disable_at(500.0);
        enable_at(PERIOD / 2 - 2.0, 0, 17, "enable 2 ns before a clk rise");
        disable_at(1.0);
        enable_at(2.0, 1, 15, "enable 2 ns after a clk rise");
        disable_at(1900.0);
        enable_at(PERIOD / 2 - 2.0, 1, 0, "enable 2 ns before a clk fall");
        disable_at(3000.0);
        enable_at(1.0, 0, 31, "enable 1 ns after a clk fall");
        read_output(31, "the next reading");

        // disable in the amplify phase
        @(negedge clk) #300.0 en = 1'b0;
        #(3 * PERIOD);

        if (checks < 40) begin
            $display("the testbench made only %0d checks", checks);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
