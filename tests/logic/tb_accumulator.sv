// Self-checking testbench of the accumulator against a reference model

`timescale 1ns / 1ps

module tb_accumulator;

    localparam real PERIOD = 1000.0;

    // Rule of the reference model
    localparam int TOP = 32767;
    localparam int FAST_RUN = 3;
    localparam int WAIT_SCALE = 1000;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         above = 1'b0;
    logic         below = 1'b0;
    logic         far_above = 1'b0;
    logic         far_below = 1'b0;
    logic [7:0]   preset = 8'd0;
    logic [7:0]   code;
    logic [6:0]   fine;
    logic [255:0] unit_on;

    int failures = 0;
    int checked_edges = 0;

    // Model state
    int model_count = 0;
    int model_run = 0;
    int model_direction = 0;
    int model_wait = 0;
    int preset_edges = 0;
    logic model_counting = 1'b0;
    logic outer_cleared_run = 1'b0;

    // State at the previous check
    logic [255:0] previous_lines = '0;
    int previous_count = 0;
    int previous_run = 0;
    int previous_direction = 0;
    int previous_wait = 0;
    int register_edges = 0;
    int run_edges = 0;
    int wait_edges = 0;
    int previous_register_edges = 0;
    int previous_run_edges = 0;
    int previous_wait_edges = 0;

    // Coverage
    int crossings_up = 0;
    int crossings_down = 0;
    int waits_loaded = 0;
    int outer_waits_loaded = 0;
    int waits_ended = 0;
    int inner_after_outer = 0;
    int fast_steps = 0;
    int inner_clipped_top = 0;
    int outer_clipped_top = 0;
    int inner_clipped_bottom = 0;
    int outer_clipped_bottom = 0;
    int inner_both = 0;
    int outer_both = 0;
    int resets_in_wait = 0;
    int held_edges = 0;
    int waiting_edges = 0;
    int largest_step = 0;

    int seed;
    realtime last_fall = 0.0;
    int seeds[3] = '{1, 20250, 777};

    ldo_accumulator dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .above     (above),
        .below     (below),
        .far_above (far_above),
        .far_below (far_below),
        .preset    (preset),
        .code      (code),
        .fine      (fine),
        .unit_on   (unit_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [255:0] thermometer(input int units);
        logic [255:0] lines;
        for (int k = 0; k < 256; k++)
            lines[k] = (k < units);
        return lines;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic int at_least_one(input int value);
        return (value > 0) ? value : 1;
    endfunction

    // Wait after a step to count, from the power of two at or below it
    function automatic int wait_length(input int count);
        int power = 1;
        while (power * 2 <= count)
            power *= 2;
        return $rtoi($ceil(real'(WAIT_SCALE) / real'(power))) - 1;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    // Reference model
    // It updates on the falling edge from the inputs the comparators held
    // through the cycle. Two edges after a release load PRESET.
    always @(negedge clk) begin
        logic outer_up;
        logic outer_down;
        logic up;
        logic down;
        int outer_size;
        int size;
        int next;
        int direction;

        outer_up = far_below && !far_above;
        outer_down = far_above && !far_below;
        up = below && !above;
        down = above && !below;
        outer_size = (model_count >= 4096) ? model_count / 8 : at_least_one(model_count / 16);
        model_counting = 1'b0;

        if (!rst_n) begin
            if (model_wait != 0)
                resets_in_wait++;
            model_count = 0;
            model_run = 0;
            model_wait = 0;
            preset_edges = 0;
        end else if (preset_edges < 2) begin
            model_count = 128 * preset + 64;
            model_run = 0;
            model_wait = 0;
            preset_edges++;
        end else if (model_wait != 0) begin
            model_counting = 1'b1;
            waiting_edges++;
            if (outer_up) begin
                waits_ended++;
                if (model_count + outer_size > TOP)
                    outer_clipped_top++;
                model_count = (model_count + outer_size > TOP) ? TOP : model_count + outer_size;
                model_run = 0;
                model_wait = 0;
            end else begin
                model_wait--;
            end
        end else if (outer_up || outer_down) begin
            model_counting = 1'b1;
            outer_cleared_run = model_run != 0;
            model_run = 0;
            if (outer_up) begin
                if (model_count + outer_size > TOP)
                    outer_clipped_top++;
                model_count = (model_count + outer_size > TOP) ? TOP : model_count + outer_size;
            end else begin
                next = (model_count - outer_size < 0) ? 0 : model_count - outer_size;
                if (model_count - outer_size < 0)
                    outer_clipped_bottom++;
                if (next != model_count) begin
                    model_wait = wait_length(next);
                    if (model_wait != 0)
                        outer_waits_loaded++;
                end
                model_count = next;
            end
            if (far_above && far_below)
                outer_both++;
        end else if (up || down) begin
            model_counting = 1'b1;
            direction = up ? 1 : -1;
            if (outer_cleared_run && direction == model_direction)
                inner_after_outer++;
            outer_cleared_run = 1'b0;
            if (model_run > 0 && direction == model_direction)
                model_run = (model_run < FAST_RUN) ? model_run + 1 : FAST_RUN;
            else
                model_run = 1;
            model_direction = direction;

            if (model_run == FAST_RUN) begin
                size = at_least_one(model_count / 16);
                fast_steps++;
            end else begin
                size = at_least_one(model_count / 64);
            end
            next = model_count + direction * size;
            if (next > TOP) begin
                inner_clipped_top++;
                next = TOP;
            end
            if (next < 0) begin
                inner_clipped_bottom++;
                next = 0;
            end
            if (next != model_count) begin
                model_wait = wait_length(next);
                if (model_wait != 0)
                    waits_loaded++;
            end
            model_count = next;
            if (far_above && far_below)
                outer_both++;
        end else begin
            model_counting = 1'b1;
            outer_cleared_run = 1'b0;
            model_run = 0;
            if (above && below)
                inner_both++;
            if (far_above && far_below)
                outer_both++;
        end
    end

    // Clock edges that reach each group of registers
    always @(posedge dut.register_clk)
        register_edges++;

    always @(posedge dut.run_clk)
        run_edges++;

    always @(posedge dut.wait_clk)
        wait_edges++;

    // Checks after every falling edge
    always @(negedge clk) begin
        int moved;
        int units;
        int previous_units;
        #1;
        checked_edges++;
        units = model_count / 128;
        previous_units = previous_count / 128;
        moved = $countones(unit_on ^ previous_lines);

        if (code !== 8'(units) || fine !== 7'(model_count % 128))
            fail($sformatf("code %0d fine %0d, model K %0d", code, fine, model_count));
        if (dut.count !== 15'(model_count))
            fail($sformatf("K %0d, model %0d", dut.count, model_count));
        if (unit_on !== thermometer(units))
            fail($sformatf("unit_on does not match %0d units", units));
        if (moved != distance(units, previous_units))
            fail($sformatf("%0d lines moved for %0d to %0d units",
                           moved, previous_units, units));
        if (dut.run !== 2'(model_run))
            fail($sformatf("run %0d, model %0d", dut.run, model_run));
        if (model_run != 0 && dut.rising !== (model_direction > 0))
            fail($sformatf("run direction %0b, model %0d", dut.rising, model_direction));
        if (dut.wait_count !== 11'(model_wait))
            fail($sformatf("wait %0d, model %0d", dut.wait_count, model_wait));

        // Clock gates
        if (model_counting && model_count == previous_count) begin
            held_edges++;
            if (register_edges != previous_register_edges)
                fail($sformatf("registers clocked while K %0d holds", model_count));
        end else if (rst_n && register_edges - previous_register_edges != 1) begin
            fail($sformatf("registers clocked %0d times for a change or load",
                           register_edges - previous_register_edges));
        end
        if (rst_n && run_edges - previous_run_edges
                     != ((model_run != previous_run || model_direction != previous_direction) ? 1 : 0))
            fail($sformatf("run registers clocked %0d times for run %0d to %0d",
                           run_edges - previous_run_edges, previous_run, model_run));
        if (rst_n && wait_edges - previous_wait_edges != ((model_wait != previous_wait) ? 1 : 0))
            fail($sformatf("wait registers clocked %0d times for wait %0d to %0d",
                           wait_edges - previous_wait_edges, previous_wait, model_wait));

        // Coverage
        if (model_counting && units > previous_units)
            crossings_up++;
        if (model_counting && units < previous_units)
            crossings_down++;
        if (model_counting && moved > largest_step)
            largest_step = moved;

        previous_lines = unit_on;
        previous_count = model_count;
        previous_run = model_run;
        previous_direction = model_direction;
        previous_wait = model_wait;
        previous_register_edges = register_edges;
        previous_run_edges = run_edges;
        previous_wait_edges = wait_edges;
    end

    // Nothing may move between falling edges
    always @(negedge clk)
        last_fall = $realtime;

    always @(code or fine or unit_on) begin
        if ($realtime > 0 && rst_n && $realtime != last_fall)
            fail("outputs changed away from a falling edge");
    end

    // Decisions as {below, above, far_below, far_above}
    localparam logic [3:0] HOLD = 4'b0000;
    localparam logic [3:0] UP = 4'b1000;
    localparam logic [3:0] DOWN = 4'b0100;
    localparam logic [3:0] FAR_UP = 4'b1010;
    localparam logic [3:0] FAR_DOWN = 4'b0101;
    localparam logic [3:0] BOTH = 4'b1100;
    localparam logic [3:0] BOTH_FAR = 4'b1111;
    localparam logic [3:0] BOTH_FAR_UP = 4'b1011;
    localparam logic [3:0] BOTH_FAR_DOWN = 4'b0111;
    localparam logic [3:0] BOTH_FAR_HOLD = 4'b0011;
    localparam logic [3:0] FAR_BELOW_ALONE = 4'b0010;

    // Comparator decisions after the rising edge
    task automatic decide(input logic [3:0] decision);
        @(posedge clk);
        #20;
        {below, above, far_below, far_above} = decision;
    endtask

    // Decision and the count it must give, worked out apart from the model
    task automatic expect_step(input logic [3:0] decision, input int expected);
        decide(decision);
        @(negedge clk);
        #2;
        if (dut.count !== 15'(expected))
            fail($sformatf("directed decision %4b: K %0d, expected %0d",
                           decision, dut.count, expected));
    endtask

    // The decisions in force are held through the reset and the PRESET loads.
    task automatic restart(input logic [7:0] value);
        @(posedge clk);
        #100 rst_n = 1'b0;
        preset = value;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    endtask

    // Random run with a chance of each decision in percent, the rest holds
    // and a few random patterns of all four comparators
    task automatic random_run(input int cycles, input int up_percent,
                              input int down_percent, input int far_up_percent,
                              input int far_down_percent, input int odd_percent);
        int draw;
        int pattern;
        for (int n = 0; n < cycles; n++) begin
            draw = $unsigned($random(seed)) % 100;
            pattern = $unsigned($random(seed)) % 16;
            if (draw < up_percent)
                decide(UP);
            else if (draw < up_percent + down_percent)
                decide(DOWN);
            else if (draw < up_percent + down_percent + far_up_percent)
                decide(FAR_UP);
            else if (draw < up_percent + down_percent + far_up_percent + far_down_percent)
                decide(FAR_DOWN);
            else if (draw < up_percent + down_percent + far_up_percent + far_down_percent
                            + odd_percent)
                decide(4'(pattern));
            else
                decide(HOLD);
        end
    endtask

    initial begin
        // The first expect_step after a restart falls on the second PRESET
        // load, whatever its decision.

        // Coarse boundary crossed by slow steps both ways
        restart(8'd20);
        expect_step(HOLD, 2624);
        expect_step(UP, 2665);
        expect_step(HOLD, 2665);
        expect_step(UP, 2706);
        expect_step(HOLD, 2706);
        expect_step(DOWN, 2664);
        expect_step(HOLD, 2664);
        expect_step(DOWN, 2623);

        // Coarse boundary crossed by fast steps both ways
        restart(8'd20);
        expect_step(HOLD, 2624);
        expect_step(UP, 2665);
        expect_step(UP, 2706);
        expect_step(UP, 2875);
        expect_step(DOWN, 2831);
        expect_step(DOWN, 2787);
        expect_step(DOWN, 2613);
        expect_step(DOWN, 2450);

        // Wait ended by a far-below decision
        restart(8'd2);
        expect_step(HOLD, 320);
        expect_step(DOWN, 315);
        expect_step(HOLD, 315);
        expect_step(FAR_UP, 334);
        expect_step(UP, 339);
        expect_step(UP, 339);
        expect_step(HOLD, 339);
        expect_step(FAR_BELOW_ALONE, 360);
        expect_step(HOLD, 360);
        expect_step(DOWN, 355);
        expect_step(HOLD, 355);
        expect_step(HOLD, 355);
        expect_step(HOLD, 355);
        expect_step(DOWN, 350);

        // Outer steps down with their waits, below K = 4096
        restart(8'd8);
        expect_step(HOLD, 1088);
        expect_step(FAR_DOWN, 1020);
        expect_step(FAR_DOWN, 1020);
        expect_step(DOWN, 1005);
        expect_step(FAR_DOWN, 1005);
        expect_step(FAR_DOWN, 943);
        expect_step(FAR_DOWN, 943);
        expect_step(FAR_DOWN, 885);
        expect_step(FAR_DOWN, 885);
        expect_step(FAR_UP, 940);

        // Outer steps down and up above K = 4096
        restart(8'd100);
        expect_step(HOLD, 12864);
        expect_step(FAR_DOWN, 11256);
        expect_step(FAR_DOWN, 9849);
        expect_step(FAR_DOWN, 8618);
        expect_step(FAR_UP, 9695);
        expect_step(FAR_UP, 10906);
        expect_step(FAR_DOWN, 9543);
        expect_step(HOLD, 9543);

        // Run cleared by an outer decision
        restart(8'd100);
        expect_step(HOLD, 12864);
        expect_step(UP, 13065);
        expect_step(UP, 13269);
        expect_step(UP, 14098);
        expect_step(FAR_UP, 15860);
        expect_step(UP, 16107);
        expect_step(UP, 16358);
        expect_step(UP, 17380);
        expect_step(UP, 18466);
        expect_step(FAR_DOWN, 16158);
        expect_step(DOWN, 15906);
        expect_step(DOWN, 15658);
        expect_step(DOWN, 14680);

        // Run held through a wait
        restart(8'd4);
        expect_step(HOLD, 576);
        expect_step(DOWN, 567);
        expect_step(HOLD, 567);
        expect_step(DOWN, 559);
        expect_step(HOLD, 559);
        expect_step(DOWN, 525);
        expect_step(HOLD, 525);
        expect_step(DOWN, 493);

        // Clipping at the top, inner and outer
        restart(8'd255);
        expect_step(HOLD, 32704);
        expect_step(UP, 32767);
        expect_step(UP, 32767);
        expect_step(UP, 32767);
        expect_step(FAR_UP, 32767);
        expect_step(DOWN, 32256);
        expect_step(FAR_UP, 32767);
        expect_step(FAR_UP, 32767);

        // Fast inner step clipped at the top
        restart(8'd250);
        expect_step(HOLD, 32064);
        expect_step(UP, 32565);
        expect_step(UP, 32767);
        expect_step(UP, 32767);
        expect_step(UP, 32767);

        // Both comparators of a pair asserted
        restart(8'd60);
        expect_step(HOLD, 7744);
        expect_step(UP, 7865);
        expect_step(BOTH, 7865);
        expect_step(UP, 7987);
        expect_step(UP, 8111);
        expect_step(BOTH_FAR, 8111);
        expect_step(UP, 8237);
        expect_step(BOTH_FAR_UP, 8365);
        expect_step(BOTH_FAR_UP, 8887);
        expect_step(BOTH_FAR_UP, 9442);
        expect_step(BOTH_FAR_HOLD, 9442);
        expect_step(BOTH_FAR_DOWN, 9295);
        expect_step(HOLD, 9295);
        expect_step(BOTH_FAR_DOWN, 9150);

        // Both comparators asserted inside a wait
        restart(8'd3);
        expect_step(HOLD, 448);
        expect_step(DOWN, 441);
        expect_step(BOTH, 441);
        expect_step(BOTH_FAR, 441);
        expect_step(BOTH_FAR_UP, 441);
        expect_step(BOTH_FAR_HOLD, 441);
        expect_step(HOLD, 441);
        expect_step(BOTH_FAR_DOWN, 435);
        expect_step(FAR_BELOW_ALONE, 462);
        expect_step(HOLD, 462);

        // Reset and PRESET inside a wait, with a far-below decision held
        // through the loads
        restart(8'd2);
        expect_step(HOLD, 320);
        expect_step(DOWN, 315);
        expect_step(HOLD, 315);
        decide(FAR_UP);
        restart(8'd9);
        expect_step(FAR_UP, 1216);
        expect_step(FAR_UP, 1292);

        // Down to zero through every wait, then the bottom end
        restart(8'd0);
        expect_step(HOLD, 64);
        for (int n = 0; n < 20000 && dut.count !== '0; n++) begin
            decide(DOWN);
            @(negedge clk);
        end
        if (dut.count !== '0)
            fail("K never reached zero");
        repeat (1999)
            decide(HOLD);
        expect_step(HOLD, 0);
        expect_step(DOWN, 0);
        expect_step(FAR_DOWN, 0);
        expect_step(BOTH_FAR_DOWN, 0);
        expect_step(FAR_UP, 1);
        expect_step(DOWN, 0);
        expect_step(HOLD, 0);
        expect_step(FAR_BELOW_ALONE, 1);
        expect_step(FAR_UP, 2);

        // Random runs with fixed seeds
        foreach (seeds[i]) begin
            seed = seeds[i];
            restart(8'($random(seed)));
            random_run(3000, 30, 30, 3, 3, 4);
            random_run(3000, 50, 20, 5, 2, 3);
            random_run(4000, 20, 50, 1, 5, 3);
            random_run(4000, 25, 35, 2, 2, 6);
            restart(8'($random(seed)));
            random_run(2000, 35, 25, 4, 4, 10);
        end

        decide(HOLD);
        repeat (2) @(negedge clk);
        #10;
        $display("edges checked = %0d, held = %0d, waiting = %0d, largest step = %0d lines",
                 checked_edges, held_edges, waiting_edges, largest_step);
        $display("coarse crossings up = %0d, down = %0d, fast steps = %0d, inner after outer = %0d",
                 crossings_up, crossings_down, fast_steps, inner_after_outer);
        $display("waits loaded by inner steps = %0d, by outer steps = %0d, ended by far-below = %0d",
                 waits_loaded, outer_waits_loaded, waits_ended);
        $display("clipped at the top inner = %0d, outer = %0d, at the bottom inner = %0d, outer = %0d",
                 inner_clipped_top, outer_clipped_top, inner_clipped_bottom, outer_clipped_bottom);
        $display("both inner = %0d, both outer = %0d, resets in a wait = %0d",
                 inner_both, outer_both, resets_in_wait);
        if (held_edges == 0 || waiting_edges == 0 || crossings_up == 0 || crossings_down == 0
            || fast_steps == 0 || inner_after_outer == 0)
            fail("a hold, a wait, a coarse crossing, a fast step or the run cleared by an outer step was never exercised");
        if (waits_loaded == 0 || outer_waits_loaded == 0 || waits_ended == 0)
            fail("a wait or its end was never exercised");
        if (inner_clipped_top == 0 || outer_clipped_top == 0
            || inner_clipped_bottom == 0 || outer_clipped_bottom == 0)
            fail("clipping at an end was never exercised");
        if (inner_both == 0 || outer_both == 0 || resets_in_wait == 0)
            fail("both comparators of a pair or a reset in a wait were never exercised");
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_accumulator FAILED");
        $display("tb_accumulator PASSED");
        $finish;
    end

endmodule
