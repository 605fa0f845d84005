// The accumulator turns the window comparators' decisions into the pass
// array's thermometer code. On each falling edge of clk it steps up on `below`
// alone, down on `above` alone and holds otherwise, by one unit at first and
// by a sixteenth of the code from the third equal decision in a row, clipped
// at 0 and 255. The code and unit_on load together from the same next code
// behind a clock gate that opens only for a change or a PRESET load. A low
// rst_n clears the code at once, and PRESET loads after its release.

`timescale 1ns / 1ps

module ldo_accumulator (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         above,
    input  logic         below,
    input  logic [7:0]   preset,
    output logic [7:0]   code,
    output logic [255:0] unit_on
);

    // Fast steps
    // The third equal decision in a row and every one after it step by
    // (code + 1) >> FAST_SHIFT units, at least one.
    localparam int FAST_RUN = 3;
    localparam int FAST_SHIFT = 4;
    localparam int RUN_BITS = $clog2(FAST_RUN + 1);
    localparam int STEP_BITS = 9 - FAST_SHIFT;

    logic [1:0]           release_sync;
    logic                 counting;
    logic                 up;
    logic                 down;
    logic [RUN_BITS-1:0]  run;
    logic [RUN_BITS-1:0]  next_run;
    logic                 rising;
    logic                 next_rising;
    logic                 run_change;
    logic                 run_clk;
    logic [8:0]           code_plus_one;
    logic [STEP_BITS-1:0] fast_step;
    logic [STEP_BITS-1:0] step;
    logic [8:0]           raised;
    logic [8:0]           lowered;
    logic [7:0]           code_up;
    logic [7:0]           code_down;
    logic [7:0]           next_code;
    logic [255:1]         lines;
    logic                 load;
    logic                 gated_clk;

    // Reset release synchroniser
    // Both flops clear at once from the raw rst_n and release on our own
    // falling edge, and only the second one (counting) selects the PRESET load.
    // When rst_n rises close to an edge, the first flop may capture 0, 1 or go
    // metastable, and it has a whole cycle to settle. The second flop samples
    // a first flop that was still held clear at that edge, so it stays 0 and
    // counting is a clean synchronous signal from then on.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign counting = release_sync[1];

    // Decision
    assign up = below && !above;
    assign down = above && !below;

    // Run of equal decisions
    always_comb begin
        next_rising = rising;
        if (!counting || !(up || down)) begin
            next_run = '0;
        end else begin
            next_rising = up;
            if (run != '0 && up == rising)
                next_run = (run == RUN_BITS'(FAST_RUN)) ? run : run + 1'b1;
            else
                next_run = RUN_BITS'(1);
        end
    end

    // Run clock gate
    // The run and its direction have a gate of their own that opens whenever
    // they change. They cannot sit behind the register gate, because a hold
    // closes that gate and must still clear the run, or the first decision
    // after a long hold would take a fast step.
    assign run_change = next_run != run || next_rising != rising;

    ldo_clock_gate run_gate (
        .clk       (!clk),
        .enable    (run_change),
        .gated_clk (run_clk)
    );

    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0;
            rising <= 1'b0;
        end else begin
            run <= next_run;
            rising <= next_rising;
        end
    end

    // Step size
    assign code_plus_one = {1'b0, code} + 9'd1;
    assign fast_step = code_plus_one[8:FAST_SHIFT];

    always_comb begin
        if (next_run == RUN_BITS'(FAST_RUN) && fast_step != '0)
            step = fast_step;
        else
            step = STEP_BITS'(1);
    end

    // Next code
    // The sum and the difference carry a ninth bit, so a step past either end
    // shows as a carry or a borrow and clips instead of wrapping.
    assign raised = {1'b0, code} + 9'(step);
    assign lowered = {1'b0, code} - 9'(step);
    assign code_up = raised[8] ? 8'd255 : raised[7:0];
    assign code_down = lowered[8] ? 8'd0 : lowered[7:0];

    always_comb begin
        if (!counting)
            next_code = preset;
        else if (up)
            next_code = code_up;
        else if (down)
            next_code = code_down;
        else
            next_code = code;
    end

    // Register clock gate
    // The gate also stays open while PRESET is selected, even when PRESET
    // equals the code, because a marginal release can leave the thermometer
    // lines out of step with the code and only a load mends them. A step is
    // at least one unit, so the code changes whenever it is not already at the
    // end it is stepping towards.
    assign load = !counting || (up && code != 8'd255) || (down && code != 8'd0);

    ldo_clock_gate register_gate (
        .clk       (!clk),
        .enable    (load),
        .gated_clk (gated_clk)
    );

    // Code and thermometer registers
    // The gate is fed the inverted clock, so these flops still load on the
    // falling edge of clk. While rst_n is low they are held clear whether clk
    // runs or not, so from power-up the array has unit 0 on instead of a random
    // half. If rst_n rises close to a falling edge, each flop either stays clear
    // or takes its PRESET value, so for one cycle the array can show fewer units
    // than PRESET, never more. Counting is still low at the next edge, which
    // loads PRESET into every flop before the first step is taken. This relies on
    // PRESET being steady from before the release until counting.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd0;
            lines <= '0;
        end else begin
            code <= next_code;
            for (int k = 1; k < 256; k++)
                lines[k] <= (k <= next_code);
        end
    end

    // Unit 0 is always on
    assign unit_on = {lines, 1'b1};

endmodule

// Latch-based clock gate. enable is latched while clk is low, so a rising edge
// passes only if enable was high just before it, and gated_clk cannot glitch
// while clk is high. The flow takes the library's cell, and Icarus runs the
// same latch and AND.
module ldo_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk && enable_latched;
`endif

endmodule
