module zamtic_ctrl #(
    // the first trial of the common-mode search, which the code holds while en is low, so that the
    // search starts without moving a plate after the input reset releases
    parameter logic [3:0] FIRST_TRIAL = 4'b1000
) (
    input  logic       clk,
    input  logic       en,
    input  logic       input_reset,
    input  logic [4:0] trim,
    input  logic       high,
    input  logic       take,
    output logic [4:0] code,
    output logic [3:0] cm_code,
    output logic       search,
    output logic       ready
);

    logic       started;
    logic       found;
    logic [3:0] trial;
    logic [3:0] kept;

    // common-mode search
    // The comparator strobes at each clk rise while search is high, and take rises once its decision
    // has settled, a few ns later. Each step loads the next trial then, while rst still clears the
    // inputs, so the new code acts whole in the next amplify phase; a code loaded as rst releases
    // moves the plates after the inputs float and gives only about 80% of its step in that cycle.
    // A higher code moves the common mode down; high asks for more shift, and the code ends one
    // above the last code still read high, so the found common mode lies at or under the threshold.
    always_ff @(negedge input_reset or negedge en) begin
        if (!en) started <= 1'b0;
        else started <= 1'b1;
    end

    assign search = started && !found;
    assign kept = high ? cm_code : cm_code & ~trial;

    always_ff @(posedge take or negedge en) begin
        if (!en) begin
            cm_code <= FIRST_TRIAL;
            trial <= FIRST_TRIAL;
            found <= 1'b0;
        end else if (search) begin
            trial <= trial >> 1;
            if (trial[0]) begin
                cm_code <= (kept == 4'd15) ? 4'd15 : kept + 4'd1;
                found <= 1'b1;
            end else begin
                cm_code <= kept | (trial >> 1);
            end
        end
    end

    // ready at the end of the first amplify phase with the found code
    // the clk rise there is the reading instant of that phase; a later edge puts ready past
    // 24 us after en when en rises just after a clk rise
    always_ff @(posedge clk or negedge en) begin
        if (!en) ready <= 1'b0;
        else if (found) ready <= 1'b1;
    end

    // trim register
    // loaded as the input reset releases, early in the sample phase, while the array's
    // bottom plates sit at vref; a pin change in the amplify phase waits for the next sample
    always_ff @(negedge input_reset or negedge en) begin
        if (!en) code <= 5'd16;
        else code <= trim;
    end

endmodule
