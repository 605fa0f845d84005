// The accumulator turns the comparators' decisions into the pass array's
// drive. It keeps a 15-bit count K, whose upper eight bits switch whole units
// through a thermometer and whose lower seven bits drive the binary-weighted
// fine array, and loads all of them together on the falling edge of clk behind
// clock gates that open only for a change. The outer comparator pair steps K
// by an eighth or a sixteenth of itself, and the inner pair by a 64th, or by
// a sixteenth from the third equal decision in a row, clipped at 0 and 32767.
// Every inner step and every outer step down starts a wait that grows as K
// falls, and only a far-below decision cuts it short.

`timescale 1ns / 1ps

module ldo_accumulator #(
    // A wait after a step lasts about WAIT_SCALE / K cycles
    parameter int WAIT_SCALE = 1000
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         above,
    input  logic         below,
    input  logic         far_above,
    input  logic         far_below,
    input  logic [7:0]   preset,
    output logic [7:0]   code,
    output logic [6:0]   fine,
    output logic [255:0] unit_on
);

    localparam int COUNT_BITS = 15;
    localparam int FINE_BITS = 7;
    localparam int STEP_BITS = COUNT_BITS - 3;
    localparam int WAIT_BITS = 11;
    localparam logic [COUNT_BITS-1:0] TOP = '1;

    // Fast inner steps from the third equal decision in a row
    localparam int FAST_RUN = 3;
    localparam int RUN_BITS = $clog2(FAST_RUN + 1);

    // Wait after a step to a count whose leading one is at bit position,
    // ceil(WAIT_SCALE / 2^position) - 1 cycles
    function automatic logic [WAIT_BITS-1:0] wait_length(input int position);
        wait_length = WAIT_BITS'(((WAIT_SCALE + (1 << position) - 1) >> position) - 1);
    endfunction

    logic [1:0]            release_sync;
    logic                  counting;
    logic                  up;
    logic                  down;
    logic                  outer_up;
    logic                  outer_down;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] next_count;
    logic [COUNT_BITS-1:0] stepped;
    logic [COUNT_BITS:0]   raised;
    logic [COUNT_BITS:0]   lowered;
    logic [STEP_BITS-1:0]  outer_part;
    logic [STEP_BITS-2:0]  fast_part;
    logic [COUNT_BITS-7:0] slow_part;
    logic [COUNT_BITS-1:0] raised_clipped;
    logic [COUNT_BITS-1:0] lowered_clipped;
    logic [STEP_BITS-1:0]  outer_size;
    logic [STEP_BITS-1:0]  slow_size;
    logic [STEP_BITS-1:0]  fast_size;
    logic [STEP_BITS-1:0]  step_size;
    logic                  step_up;
    logic                  starts_wait;
    logic [RUN_BITS-1:0]   run;
    logic [RUN_BITS-1:0]   next_run;
    logic                  rising;
    logic                  next_rising;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [WAIT_BITS-1:0]  next_wait_count;
    logic [WAIT_BITS-1:0]  wait_after_step;
    logic                  waiting;
    logic                  load;
    logic                  run_change;
    logic                  wait_change;
    logic                  register_clk;
    logic                  run_clk;
    logic                  wait_clk;
    logic [254:0]          lines;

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

    // Decisions
    assign outer_up = far_below && !far_above;
    assign outer_down = far_above && !far_below;
    assign up = below && !above;
    assign down = above && !below;
    assign waiting = wait_count != '0;

    // Step sizes
    // Above 4096 the outer step is an eighth of K and is never below 512, so
    // only the sixteenths and 64ths need the floor of one.
    assign outer_part = count[COUNT_BITS-1:3];
    assign fast_part = count[COUNT_BITS-1:4];
    assign slow_part = count[COUNT_BITS-1:6];
    assign fast_size = (fast_part != '0) ? STEP_BITS'(fast_part) : STEP_BITS'(1);
    assign slow_size = (slow_part != '0) ? STEP_BITS'(slow_part) : STEP_BITS'(1);
    assign outer_size = (count >= COUNT_BITS'(4096)) ? outer_part : fast_size;

    // Step and run of equal decisions
    // The run holds through a wait, and an outer step or a hold clears it.
    always_comb begin
        next_run = run;
        next_rising = rising;
        step_up = 1'b0;
        step_size = '0;
        starts_wait = 1'b0;

        if (!counting) begin
            next_run = '0;
        end else if (waiting) begin
            if (outer_up) begin
                next_run = '0;
                step_up = 1'b1;
                step_size = outer_size;
            end
        end else if (outer_up || outer_down) begin
            next_run = '0;
            step_up = outer_up;
            step_size = outer_size;
            starts_wait = outer_down;
        end else if (up || down) begin
            next_rising = up;
            if (run != '0 && up == rising)
                next_run = (run == RUN_BITS'(FAST_RUN)) ? run : run + 1'b1;
            else
                next_run = RUN_BITS'(1);
            step_up = up;
            step_size = (next_run == RUN_BITS'(FAST_RUN)) ? fast_size : slow_size;
            starts_wait = 1'b1;
        end else begin
            next_run = '0;
        end
    end

    // Next count
    // The sum and the difference carry a sixteenth bit, so a step past either
    // end shows as a carry or a borrow and clips instead of wrapping.
    assign raised = {1'b0, count} + (COUNT_BITS + 1)'(step_size);
    assign lowered = {1'b0, count} - (COUNT_BITS + 1)'(step_size);

    assign raised_clipped = raised[COUNT_BITS] ? TOP : raised[COUNT_BITS-1:0];
    assign lowered_clipped = lowered[COUNT_BITS] ? '0 : lowered[COUNT_BITS-1:0];
    assign stepped = step_up ? raised_clipped : lowered_clipped;

    assign next_count = counting ? stepped : {preset, 7'd64};

    // Wait
    // The table is indexed by the leading one of the new count, with K = 0
    // taking the entry of K = 1. A step clipped at an end leaves K as it was
    // and starts no wait.
    always_comb begin
        wait_after_step = wait_length(0);
        for (int position = 1; position < COUNT_BITS; position++)
            if (stepped[position])
                wait_after_step = wait_length(position);
    end

    always_comb begin
        if (!counting)
            next_wait_count = '0;
        else if (waiting)
            next_wait_count = outer_up ? '0 : wait_count - 1'b1;
        else if (starts_wait && stepped != count)
            next_wait_count = wait_after_step;
        else
            next_wait_count = '0;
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

    // Wait clock gate
    assign wait_change = next_wait_count != wait_count;

    ldo_clock_gate wait_gate (
        .clk       (!clk),
        .enable    (wait_change),
        .gated_clk (wait_clk)
    );

    always_ff @(posedge wait_clk or negedge rst_n) begin
        if (!rst_n)
            wait_count <= '0;
        else
            wait_count <= next_wait_count;
    end

    // Register clock gate
    // The gate also stays open while PRESET is selected, even when PRESET
    // equals the count, because a marginal release can leave the thermometer
    // lines out of step with the count and only a load mends them.
    assign load = !counting || stepped != count;

    ldo_clock_gate register_gate (
        .clk       (!clk),
        .enable    (load),
        .gated_clk (register_clk)
    );

    // Count and thermometer registers
    // The gate is fed the inverted clock, so these flops still load on the
    // falling edge of clk. While rst_n is low they are held clear whether clk
    // runs or not, so from power-up every unit is off instead of a random
    // half. If rst_n rises close to a falling edge, each flop either stays clear
    // or takes its PRESET value, so for one cycle the array can show less than
    // PRESET, never more. Counting is still low at the next edge, which loads
    // PRESET into every flop before the first step is taken. This relies on
    // PRESET being steady from before the release until counting.
    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            lines <= '0;
        end else begin
            count <= next_count;
            for (int k = 0; k < 255; k++)
                lines[k] <= (k < next_count[COUNT_BITS-1:FINE_BITS]);
        end
    end

    assign code = count[COUNT_BITS-1:FINE_BITS];
    assign fine = count[FINE_BITS-1:0];

    // Unit 255 would need K = 32768, one past the top
    assign unit_on = {1'b0, lines};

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
