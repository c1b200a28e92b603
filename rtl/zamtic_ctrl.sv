module zamtic_ctrl #(
    // ready rises 20 to 24 us after en, over twice the bias start-up: vbp and vpump are within
    // 0.1% of their settled levels 9 us after en at every corner run (benches/enable.sp), and
    // the readings within 0.2% of full scale from the first sample
    parameter int unsigned READY_CYCLES = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       input_reset,
    input  logic [4:0] trim,
    output logic [4:0] code,
    output logic       ready
);

    localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic en_level;
    logic [1:0] enabled;
    logic [COUNT_BITS-1:0] cycles;

    // a low held on en from time zero makes no edge; always_comb runs once at time zero after
    // every always_ff has started (IEEE 1800, 9.2.2.2), so en_level falls from x and clears each
    // register as the cells' level reset does; synthesis puts en itself on every reset pin
    always_comb en_level = en;

    // enable synchroniser
    // every flip-flop on clk takes the fall, so no output moves while the phase generator
    // latches the raw en at the rise
    always_ff @(negedge clk or negedge en_level) begin
        if (!en_level) enabled <= 2'b00;
        else enabled <= {enabled[0], 1'b1};
    end

    // ready after a counted number of amplify edges
    always_ff @(negedge clk or negedge en_level) begin
        if (!en_level) begin
            cycles <= '0;
            ready <= 1'b0;
        end else if (enabled[1] && !ready) begin
            if (cycles == COUNT_BITS'(READY_CYCLES - 1)) ready <= 1'b1;
            else cycles <= cycles + 1'b1;
        end
    end

    // trim register
    // loaded as the input reset releases, early in the sample phase, while the array's
    // bottom plates sit at vref; a pin change in the amplify phase waits for the next sample
    always_ff @(negedge input_reset or negedge en_level) begin
        if (!en_level) code <= 5'd16;
        else code <= trim;
    end

endmodule
