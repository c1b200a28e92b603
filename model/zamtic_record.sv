`timescale 1ns/1ps

// Reads one differential input level a line from +input, holds each for one clock cycle and
// writes the differential output at the end of that cycle's amplify phase to +output.
module zamtic_record;

    localparam real PERIOD_NS = 4000.0;
    localparam real COMMON = 0.9;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [4:0] trim = 5'd16;
    real inp = COMMON;
    real inn = COMMON;
    real outp, outn;
    logic ready;

    zamtic_channel channel (
        .clk(clk), .en(en), .trim(trim), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ready(ready)
    );

    // clk rises at 1 us and every period after it
    initial begin
        #(PERIOD_NS / 4.0);
        forever begin
            #(PERIOD_NS / 4.0) clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
            #(PERIOD_NS / 4.0);
        end
    end

    string input_name, output_name;
    integer input_file, output_file, settle_cycles, trim_code, count, status;
    real level;
    real levels[$];

    initial begin
        if (!$value$plusargs("input=%s", input_name)) $fatal(1, "no +input file");
        if (!$value$plusargs("output=%s", output_name)) $fatal(1, "no +output file");
        if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 8;
        if ($value$plusargs("trim=%d", trim_code)) trim = trim_code[4:0];

        // levels
        input_file = $fopen(input_name, "r");
        if (input_file == 0) $fatal(1, "cannot read %0s", input_name);
        while (!$feof(input_file)) begin
            status = $fscanf(input_file, "%f\n", level);
            if (status == 1) levels.push_back(level);
            else if (!$feof(input_file)) $fatal(1, "%0s: not a number after %0d levels", input_name,
                                                levels.size());
        end
        $fclose(input_file);
        if (levels.size() == 0) $fatal(1, "%0s holds no levels", input_name);

        output_file = $fopen(output_name, "w");
        if (output_file == 0) $fatal(1, "cannot write %0s", output_name);

        // enable, then settle cycles at zero input until ready
        #(PERIOD_NS / 8.0) en = 1'b1;
        @(posedge clk);
        repeat (settle_cycles) @(posedge clk);
        if (!ready) $fatal(1, "ready is low after %0d cycles", settle_cycles);

        // one level a cycle, applied at the clk rise and read just before the next
        for (count = 0; count < levels.size(); count++) begin
            inp = COMMON + levels[count] / 2.0;
            inn = COMMON - levels[count] / 2.0;
            #(PERIOD_NS - 10.0);
            if (!ready) $fatal(1, "ready fell during the record");
            $fdisplay(output_file, "%.12e %.12e %0d", levels[count], outp - outn, channel.applied_code);
            @(posedge clk);
        end
        $fclose(output_file);
        $finish;
    end

endmodule
