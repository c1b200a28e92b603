`timescale 1ns/1ps

module zamtic_ctrl_reset_test;

    localparam real PERIOD = 4000.0;

    logic clk = 1'b0;
    // two power-ups side by side: en low from time zero, which makes no edge, and en undefined
    // while vdd ramps and then driven low at 5 ns
    logic en = 1'b0;
    logic ramping = 1'b1;
    logic en_ramp;
    logic input_reset = 1'b0;
    logic [4:0] trim = 5'd9;
    logic [4:0] code_held, code_ramp;
    logic ready_held, ready_ramp;
    int unknown_outputs = 0;
    int checks = 0;

    assign en_ramp = ramping ? 1'bx : en;

    zamtic_ctrl held (.clk, .en, .input_reset, .trim, .code(code_held), .ready(ready_held));
    zamtic_ctrl ramp (.clk, .en(en_ramp), .input_reset, .trim, .code(code_ramp), .ready(ready_ramp));

    always #(PERIOD / 2) clk = ~clk;

    // the phase generator's input reset: high from enable and from each amplify edge,
    // released 300 ns into the sample phase; held low while en is low
    always @(posedge en) input_reset <= 1'b1;
    always @(negedge en) input_reset <= 1'b0;
    always @(negedge clk) if (en === 1'b1) input_reset <= 1'b1;
    always @(posedge clk) if (en === 1'b1) #300 input_reset <= 1'b0;

    // Icarus gives 1 for $isunknown of any concatenation, so each output is asked alone
    task automatic look(input string where);
        checks++;
        if ($isunknown(code_held) || $isunknown(ready_held)) begin
            unknown_outputs++;
            $display("unknown output with en low from time zero, %s at %0t: code %b ready %b",
                     where, $time, code_held, ready_held);
        end
        if (!ramping && ($isunknown(code_ramp) || $isunknown(ready_ramp))) begin
            unknown_outputs++;
            $display("unknown output with en driven low after the ramp, %s at %0t: code %b ready %b",
                     where, $time, code_ramp, ready_ramp);
        end
    endtask

    // every edge of every input is a place to look
    always @(clk or en or input_reset) if ($time > 10) #1 look("after an input edge");

    initial begin
        #1 look("at time zero");
        #4 ramping = 1'b0;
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
