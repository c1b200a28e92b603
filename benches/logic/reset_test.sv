`timescale 1ns/1ps

module zamtic_ctrl_reset_test;

    localparam real PERIOD = 4000.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic input_reset = 1'b0;
    logic [4:0] trim = 5'd9;
    logic [4:0] code;
    logic ready;
    int unknown_outputs = 0;
    int checks = 0;

    zamtic_ctrl dut (.clk, .en, .input_reset, .trim, .code, .ready);

    always #(PERIOD / 2) clk = ~clk;

    // the phase generator's input reset: high from enable and from each amplify edge,
    // released 300 ns into the sample phase; held low while en is low
    always @(posedge en) input_reset <= 1'b1;
    always @(negedge en) input_reset <= 1'b0;
    always @(negedge clk) if (en === 1'b1) input_reset <= 1'b1;
    always @(posedge clk) if (en === 1'b1) #300 input_reset <= 1'b0;

    task automatic look(input string where);
        checks++;
        // Icarus gives 1 for $isunknown of any concatenation, so each output is asked alone
        if ($isunknown(code) || $isunknown(ready)) begin
            unknown_outputs++;
            $display("unknown output %s at %0t: code %b ready %b", where, $time, code, ready);
        end
    endtask

    // every edge of every input after the reset is a place to look
    always @(clk or en or input_reset) if ($time > 2 * PERIOD + 10) #1 look("after an input edge");

    initial begin
        // power-up: en undefined while vdd ramps, then held low for two clk cycles
        #5 en = 1'b0;
        #(2 * PERIOD);
        look("after two cycles with en low");

        #(PERIOD / 4) en = 1'b1;
        repeat (12) @(negedge clk);
        trim = 5'd22;
        repeat (3) @(posedge clk);
        #(PERIOD / 8) en = 1'b0;
        #(PERIOD) en = 1'b1;
        repeat (12) @(negedge clk);
        #10;

        if (checks < 20) begin
            $display("reset test took only %0d looks", checks);
            unknown_outputs += 1000;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
