`timescale 1ns/1ps

module zamtic_logic_test;

    localparam real PERIOD = 4000.0;
    localparam real STEP = 1.6e-3;
    localparam real GAIN = 2.0;
    localparam real INPUT = 20e-3;
    // common mode of the sequencing parameters: 1.3 V at code 8, 30 mV a code, threshold 1.2 V,
    // so the search ends at code 12, the first code whose common mode lies under the threshold
    localparam int FOUND_CM_CODE = 12;
    // amplify phases from enable to ready: four trials and one with the found code
    localparam int AMPLIFY_PHASES = 5;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic [4:0] trim = 5'd16;
    real inp = 0.9 + INPUT / 2;
    real inn = 0.9 - INPUT / 2;
    real outp, outn;
    logic [3:0] cm_code;
    logic ready;

    int failures = 0;
    int checks = 0;
    realtime last_rise = -1e9, last_release = -1e9, disabled_at = -1e9, enabled_at = -1e9;
    int edges_at_enable = 0;
    int strobes_at_ready = 0;
    int expected_cm_code = FOUND_CM_CODE;

    // sequencing-only parameters: unit sampling, a gain of two, a 1.6 mV step, no distortion
    zamtic_channel #(
        .SAMPLE_A1(1.0), .HELD_B1(GAIN), .TRIM_STEP(STEP)
    ) dut (.clk, .en, .trim, .inp, .inn, .outp, .outn, .cm_code, .ready);

    // the same channel with its common mode out of the code range's reach, above and below
    logic ends_en = 1'b0;
    logic high_end_ready, low_end_ready;
    logic [3:0] high_end_code, low_end_code;
    real high_end_p, high_end_n, low_end_p, low_end_n;
    zamtic_channel #(
        .SAMPLE_A1(1.0), .HELD_B1(GAIN), .TRIM_STEP(STEP), .OUTPUT_COMMON(1.8)
    ) high_end (.clk, .en(ends_en), .trim, .inp, .inn, .outp(high_end_p), .outn(high_end_n),
                .cm_code(high_end_code), .ready(high_end_ready));
    zamtic_channel #(
        .SAMPLE_A1(1.0), .HELD_B1(GAIN), .TRIM_STEP(STEP), .OUTPUT_COMMON(0.9)
    ) low_end (.clk, .en(ends_en), .trim, .inp, .inn, .outp(low_end_p), .outn(low_end_n),
               .cm_code(low_end_code), .ready(low_end_ready));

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
    always @(negedge dut.input_reset) last_release = $realtime;
    always @(posedge en) begin
        enabled_at = $realtime;
        edges_at_enable = dut.amplify_edges;
    end
    always @(negedge en) disabled_at = $realtime;

    // the trim code moves only at the input reset's release, away from the clk rise at which the
    // phase generator takes en; the common-mode code moves only at a decision, just after a clk rise
    // while the input reset still holds
    always @(dut.code) begin
        if (en === 1'b1 && $realtime - last_rise < 100.0)
            check(0, "the trim code moved within 100 ns of a clk rise");
    end
    always @(cm_code) begin
        if (en === 1'b1)
            check(clk === 1'b1 && $realtime - last_rise < 100.0 && dut.input_reset === 1'b1,
                  "the common-mode code moved away from a decision");
    end

    // ready rises at the clk rise that ends the first amplify phase with the found code, 20 to
    // 24 us after en, with the search ended and the found code on the array
    always @(posedge ready) begin
        check(clk === 1'b1 && $realtime - last_rise < 1.0, "ready rose away from a clk rise");
        check(dut.amplify_edges - edges_at_enable == AMPLIFY_PHASES,
               $sformatf("ready rose after %0d amplify phases, not %0d", dut.amplify_edges - edges_at_enable,
                         AMPLIFY_PHASES));
        check($realtime - enabled_at >= 20000.0 && $realtime - enabled_at <= 24000.0,
               $sformatf("ready rose %.3f us after en", ($realtime - enabled_at) / 1000.0));
        check(cm_code == expected_cm_code && dut.applied_cm_code == cm_code,
               $sformatf("common-mode code %0d on the array %0d, not %0d", cm_code, dut.applied_cm_code,
                         expected_cm_code));
        check(dut.search === 1'b0, "the search still runs at ready");
        strobes_at_ready = dut.strobes;
    end

    // no strobe while ready is high
    always @(posedge clk) #1 begin
        if (ready === 1'b1 && dut.strobes != strobes_at_ready)
            check(0, "the comparator strobed while ready was high");
    end

    // ready falls with en, and only then
    always @(negedge ready) check(en !== 1'b1 && $realtime - disabled_at < 1.0, "ready fell while en was high");
    always @(negedge en) #1 begin
        check(ready === 1'b0, "ready still high 1 ns after en fell");
        check(dut.code === 5'd16, "trim register not cleared to 16 with en low");
        check(cm_code === 4'd8 && dut.search === 1'b0, "common-mode search not cleared with en low");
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

        // re-enable in the middle of a search, in the amplify phase of the second trial
        disable_at(500.0);
        @(negedge clk) #500.0 en = 1'b1;
        repeat (2) @(negedge dut.input_reset);
        check(dut.search === 1'b1 && ready === 1'b0, "no search under way two releases after en");
        @(negedge clk) #700.0 en = 1'b0;
        #1 check(cm_code === 4'd8 && dut.search === 1'b0, "en low did not clear the search");
        #(PERIOD / 2) en = 1'b1;
        @(posedge ready);
        read_output(31, "the reading after a re-enable in a search");

        // searches that run into the top and the bottom of the code range
        @(negedge clk) #1200.0 ends_en = 1'b1;
        fork
            @(posedge high_end_ready);
            @(posedge low_end_ready);
        join
        check(high_end_code == 4'd15, $sformatf("code %0d with the common mode out of reach above", high_end_code));
        check(low_end_code == 4'd1, $sformatf("code %0d with the common mode out of reach below", low_end_code));
        ends_en = 1'b0;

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
