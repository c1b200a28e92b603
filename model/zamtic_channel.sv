`timescale 1ns/1ps

// The defaults set the sequencing alone; the model bench overrides every parameter with
// figures from block simulations at its corner.
module zamtic_channel #(
    // phase generator, from the clk edges
    parameter real SAMPLE_DELAY_NS = 10.0,
    parameter real AMPLIFY_DELAY_NS = 55.0,
    parameter real RESET_RELEASE_NS = 310.0,

    // sampled gate difference against the input difference, a0 to a5
    parameter real SAMPLE_A0 = 0.0,
    parameter real SAMPLE_A1 = 1.0,
    parameter real SAMPLE_A2 = 0.0,
    parameter real SAMPLE_A3 = 0.0,
    parameter real SAMPLE_A4 = 0.0,
    parameter real SAMPLE_A5 = 0.0,

    // held output difference against the trimmed gate difference, b0 to b5
    parameter real HELD_B0 = 0.0,
    parameter real HELD_B1 = 2.0,
    parameter real HELD_B2 = 0.0,
    parameter real HELD_B3 = 0.0,
    parameter real HELD_B4 = 0.0,
    parameter real HELD_B5 = 0.0,

    // gate difference for each trim code away from 16
    parameter real TRIM_STEP = 1.6e-3,

    // followers
    parameter real OUTPUT_COMMON = 1.3,
    parameter real FOLLOWER_SHIFT = 0.5,
    parameter real SETTLE_TAU_NS = 50.0,
    parameter real IDLE_LEVEL = 0.0,
    parameter real UPDATE_NS = 10.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] trim,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output logic       ready
);

    logic running;
    logic sample_clock, amplify_clock, release_clock;
    logic sample_phase, amplify_phase, input_reset;
    logic [4:0] code;
    logic [4:0] applied_code;
    real sampled, trimmed, held;
    real target_p, target_n;
    real settled_at;
    integer amplify_edges;

    zamtic_ctrl control (
        .clk(clk),
        .en(en),
        .input_reset(input_reset),
        .trim(trim),
        .code(code),
        .ready(ready)
    );

    // phase generator
    // the enable flip-flop takes en at a clk rise and clears at once when en falls, so the
    // first phase after enable is a whole sample phase; en low holds it clear
    initial running = 1'b0;

    always @(posedge clk or negedge en) begin
        if (!en) running <= 1'b0;
        else running <= 1'b1;
    end

    assign #(SAMPLE_DELAY_NS) sample_clock = clk;
    assign #(AMPLIFY_DELAY_NS) amplify_clock = clk;
    assign #(RESET_RELEASE_NS) release_clock = clk;

    assign sample_phase = running && (clk || sample_clock);
    assign amplify_phase = running && !clk && !amplify_clock;

    // input reset
    initial input_reset = 1'b0;

    always @(en) input_reset = en;

    always @(negedge amplify_clock) begin
        if (running && !clk) input_reset = 1'b1;
    end

    always @(posedge release_clock) begin
        if (running && clk) input_reset = 1'b0;
    end

    function automatic real polynomial(input real x, input real c0, input real c1, input real c2,
                                       input real c3, input real c4, input real c5);
        polynomial = c0 + x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * c5))));
    endfunction

    // sampling instant
    initial begin
        sampled = 0.0;
        trimmed = 0.0;
        held = 0.0;
        applied_code = 5'd16;
        amplify_edges = 0;
    end

    always @(negedge sample_clock) begin
        if (running)
            sampled = polynomial(inp - inn, SAMPLE_A0, SAMPLE_A1, SAMPLE_A2, SAMPLE_A3, SAMPLE_A4,
                                 SAMPLE_A5);
    end

    // amplify edge
    always @(negedge amplify_clock) begin
        if (running && !clk) begin
            applied_code = code;
            trimmed = sampled + TRIM_STEP * ($itor(applied_code) - 16.0);
            held = polynomial(trimmed, HELD_B0, HELD_B1, HELD_B2, HELD_B3, HELD_B4, HELD_B5);
            amplify_edges = amplify_edges + 1;
            settle_to_now();
            target_p = OUTPUT_COMMON + held / 2.0;
            target_n = OUTPUT_COMMON - held / 2.0;
        end
    end

    // follower settling
    // each output moves toward its target as one pole from wherever it stands
    task settle_to_now;
        real fraction;
        begin
            fraction = 1.0 - $exp(-($realtime - settled_at) / SETTLE_TAU_NS);
            outp = outp + (target_p - outp) * fraction;
            outn = outn + (target_n - outn) * fraction;
            settled_at = $realtime;
        end
    endtask

    initial begin
        outp = IDLE_LEVEL;
        outn = IDLE_LEVEL;
        target_p = IDLE_LEVEL;
        target_n = IDLE_LEVEL;
        settled_at = 0.0;
    end

    always @(en or running) begin
        if (!en || !running) begin
            outp = IDLE_LEVEL;
            outn = IDLE_LEVEL;
            target_p = IDLE_LEVEL;
            target_n = IDLE_LEVEL;
            settled_at = $realtime;
        end
    end

    // in the sample phase the followers track the inputs through the closed switches
    always #(UPDATE_NS) begin
        if (en && running) begin
            settle_to_now();
            if (sample_phase) begin
                target_p = inp + FOLLOWER_SHIFT;
                target_n = inn + FOLLOWER_SHIFT;
            end
        end
    end

endmodule
