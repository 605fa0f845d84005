// Self-checking testbench of the accumulator against a reference model

`timescale 1ns / 1ps

module tb_accumulator;

    localparam real PERIOD = 1000.0;

    // Step rule of the reference model
    localparam int FAST_RUN = 3;
    localparam int FAST_DIVISOR = 16;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         above = 1'b0;
    logic         below = 1'b0;
    logic [7:0]   preset = 8'd0;
    logic [7:0]   code;
    logic [255:0] unit_on;

    int failures = 0;
    int checked_edges = 0;
    int model_code = 0;
    int model_run = 0;
    int model_direction = 0;
    int model_step = 0;
    int preset_edges = 0;
    int hits_top = 0;
    int hits_bottom = 0;
    int holds_both = 0;
    int held_edges = 0;
    int fast_steps = 0;
    int fast_clipped_top = 0;
    int largest_step = 0;
    int register_edges = 0;
    int previous_register_edges = 0;
    int run_edges = 0;
    int previous_run_edges = 0;
    int previous_model_run = 0;
    int previous_model_direction = 0;
    logic model_counting = 1'b0;
    logic [255:0] previous_lines;
    int previous_code;
    int seed;
    realtime last_fall = 0.0;
    int seeds[3] = '{1, 20250, 777};

    ldo_accumulator dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .above   (above),
        .below   (below),
        .preset  (preset),
        .code    (code),
        .unit_on (unit_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [255:0] thermometer(input int value);
        logic [255:0] lines;
        for (int k = 0; k < 256; k++)
            lines[k] = (k <= value);
        return lines;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    // Reference model
    // It updates on the falling edge from the inputs the comparators held
    // through the cycle. Two edges after a release load PRESET, and the run
    // stays 0 through them.
    always @(negedge clk) begin
        int decision;
        model_counting = 1'b0;
        model_step = 0;
        if (!rst_n) begin
            model_code = 0;
            model_run = 0;
            preset_edges = 0;
        end else if (preset_edges < 2) begin
            model_code = preset;
            model_run = 0;
            preset_edges++;
        end else begin
            model_counting = 1'b1;
            decision = (below && !above) ? 1 : (above && !below) ? -1 : 0;
            if (decision == 0)
                model_run = 0;
            else if (model_run > 0 && decision == model_direction)
                model_run = (model_run < FAST_RUN) ? model_run + 1 : FAST_RUN;
            else
                model_run = 1;
            if (decision != 0)
                model_direction = decision;

            model_step = 1;
            if (model_run >= FAST_RUN && (model_code + 1) / FAST_DIVISOR > 1)
                model_step = (model_code + 1) / FAST_DIVISOR;
            if (decision != 0 && model_step > 1) begin
                fast_steps++;
                if (model_code + model_step > 255 && decision > 0)
                    fast_clipped_top++;
            end

            model_code += decision * model_step;
            if (model_code > 255)
                model_code = 255;
            if (model_code < 0)
                model_code = 0;
        end
    end

    // Clock edges that reach the code and thermometer registers
    always @(posedge dut.gated_clk)
        register_edges++;

    // Clock edges that reach the run and its direction
    always @(posedge dut.run_clk)
        run_edges++;

    // Checks after every falling edge
    always @(negedge clk) begin
        int moved;
        int clocked;
        int run_clocked;
        #1;
        checked_edges++;
        moved = $countones(unit_on ^ previous_lines);
        clocked = register_edges - previous_register_edges;
        run_clocked = run_edges - previous_run_edges;

        if (code !== model_code[7:0])
            fail($sformatf("code %0d, model %0d", code, model_code));
        if (unit_on !== thermometer(code))
            fail($sformatf("unit_on does not match code %0d", code));
        if (moved != distance(code, previous_code))
            fail($sformatf("%0d lines moved for code %0d to %0d",
                           moved, previous_code, code));
        if (dut.run !== 2'(model_run))
            fail($sformatf("run %0d, model %0d", dut.run, model_run));
        if (model_run != 0 && dut.rising !== (model_direction > 0))
            fail($sformatf("run direction %0b, model %0d", dut.rising, model_direction));

        // Register gate
        if (model_counting && code === previous_code) begin
            held_edges++;
            if (clocked != 0)
                fail($sformatf("registers clocked while code %0d holds", code));
        end else if (rst_n && clocked != 1) begin
            fail($sformatf("registers clocked %0d times for a change or load", clocked));
        end
        if (rst_n && run_clocked != ((model_run != previous_model_run ||
                                      model_direction != previous_model_direction) ? 1 : 0))
            fail($sformatf("run registers clocked %0d times for run %0d to %0d",
                           run_clocked, previous_model_run, model_run));

        if (model_counting && moved > largest_step)
            largest_step = moved;
        if (rst_n && previous_code == 255 && code == 255 && below && !above)
            hits_top++;
        if (rst_n && previous_code == 0 && code == 0 && above && !below)
            hits_bottom++;
        if (rst_n && above && below)
            holds_both++;
        previous_lines = unit_on;
        previous_code = code;
        previous_register_edges = register_edges;
        previous_run_edges = run_edges;
        previous_model_run = model_run;
        previous_model_direction = model_direction;
    end

    // Nothing may move between falling edges
    always @(negedge clk)
        last_fall = $realtime;

    always @(code or unit_on) begin
        if ($realtime > 0 && rst_n && $realtime != last_fall)
            fail("outputs changed away from a falling edge");
    end

    // Comparator decision after the rising edge
    task automatic decide(input logic up, input logic down);
        @(posedge clk);
        #20;
        below = up;
        above = down;
    endtask

    // Decision and the code it must give, worked out by hand
    task automatic expect_step(input logic up, input logic down, input int expected);
        decide(up, down);
        @(negedge clk);
        #2;
        if (code !== expected[7:0])
            fail($sformatf("directed: code %0d, expected %0d", code, expected));
    endtask

    // The decisions in force are held through the reset and the PRESET loads.
    task automatic restart(input logic [7:0] value);
        @(posedge clk);
        #100 rst_n = 1'b0;
        preset = value;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    endtask

    // Random run with a chance of up, down, hold and both, in percent
    task automatic random_run(input int cycles, input int up_percent,
                              input int down_percent, input int both_percent);
        int draw;
        for (int n = 0; n < cycles; n++) begin
            draw = $unsigned($random(seed)) % 100;
            if (draw < up_percent)
                decide(1'b1, 1'b0);
            else if (draw < up_percent + down_percent)
                decide(1'b0, 1'b1);
            else if (draw < up_percent + down_percent + both_percent)
                decide(1'b1, 1'b1);
            else
                decide(1'b0, 1'b0);
        end
    endtask

    initial begin
        previous_lines = 256'd1;
        previous_code = 0;

        // The first expect_step after a restart falls on the second PRESET
        // load, whatever its decision.

        // Hold inside a climb, then the same decision
        restart(8'd80);
        expect_step(0, 0, 80);
        expect_step(1, 0, 81);
        expect_step(1, 0, 82);
        expect_step(1, 0, 87);
        expect_step(1, 0, 92);
        expect_step(1, 0, 97);
        expect_step(1, 0, 103);
        expect_step(0, 0, 103);
        expect_step(0, 0, 103);
        expect_step(1, 0, 104);
        expect_step(1, 0, 105);
        expect_step(1, 0, 111);
        expect_step(0, 0, 111);
        expect_step(1, 0, 112);

        // Reversal inside a fast run
        expect_step(1, 0, 113);
        expect_step(1, 0, 120);
        expect_step(0, 1, 119);
        expect_step(0, 1, 118);
        expect_step(0, 1, 111);
        expect_step(1, 0, 112);
        expect_step(1, 0, 113);
        expect_step(1, 0, 120);
        expect_step(0, 1, 119);
        expect_step(1, 0, 120);
        expect_step(0, 1, 119);
        expect_step(0, 1, 118);
        expect_step(0, 1, 111);

        // Both comparators asserted inside a run
        restart(8'd60);
        expect_step(1, 1, 60);
        expect_step(1, 0, 61);
        expect_step(1, 0, 62);
        expect_step(1, 0, 65);
        expect_step(1, 1, 65);
        expect_step(1, 0, 66);
        expect_step(1, 0, 67);
        expect_step(1, 0, 71);
        expect_step(0, 1, 70);
        expect_step(0, 1, 69);
        expect_step(0, 1, 65);
        expect_step(1, 1, 65);
        expect_step(0, 1, 64);

        // Fast steps clipped at the top
        restart(8'd250);
        expect_step(0, 0, 250);
        expect_step(1, 0, 251);
        expect_step(1, 0, 252);
        expect_step(1, 0, 255);
        expect_step(1, 0, 255);
        expect_step(0, 1, 254);
        expect_step(0, 1, 253);
        expect_step(0, 1, 238);
        expect_step(0, 1, 224);
        restart(8'd241);
        expect_step(0, 0, 241);
        expect_step(1, 0, 242);
        expect_step(1, 0, 243);
        expect_step(1, 0, 255);
        restart(8'd230);
        expect_step(0, 0, 230);
        expect_step(1, 0, 231);
        expect_step(1, 0, 232);
        expect_step(1, 0, 246);
        expect_step(1, 0, 255);

        // Clipped at the bottom
        // A fast step is larger than the code only at code 0, where it is
        // one unit.
        restart(8'd5);
        expect_step(0, 0, 5);
        expect_step(0, 1, 4);
        expect_step(0, 1, 3);
        expect_step(0, 1, 2);
        expect_step(0, 1, 1);
        expect_step(0, 1, 0);
        expect_step(0, 1, 0);
        expect_step(1, 0, 1);
        restart(8'd40);
        expect_step(0, 0, 40);
        expect_step(0, 1, 39);
        expect_step(0, 1, 38);
        expect_step(0, 1, 36);
        expect_step(0, 1, 34);

        // Reset during a fast run, with the decision held through the
        // PRESET loads
        restart(8'd100);
        expect_step(1, 0, 100);
        expect_step(1, 0, 101);
        expect_step(1, 0, 102);
        expect_step(1, 0, 108);
        expect_step(1, 0, 114);
        restart(8'd100);
        expect_step(1, 0, 100);
        expect_step(1, 0, 101);
        expect_step(1, 0, 102);
        expect_step(1, 0, 108);

        // Saturation and hold
        restart(8'd250);
        repeat (10) decide(1'b1, 1'b0);
        repeat (3) decide(1'b1, 1'b1);
        repeat (3) decide(1'b0, 1'b0);
        repeat (12) decide(1'b0, 1'b1);
        restart(8'd5);
        repeat (10) decide(1'b0, 1'b1);
        repeat (3) decide(1'b1, 1'b1);
        repeat (3) decide(1'b0, 1'b0);
        repeat (12) decide(1'b1, 1'b0);
        restart(8'd255);
        repeat (4) decide(1'b1, 1'b0);
        repeat (4) decide(1'b0, 1'b1);
        restart(8'd0);
        repeat (4) decide(1'b0, 1'b1);
        repeat (4) decide(1'b1, 1'b0);

        // Random runs with fixed seeds
        foreach (seeds[i]) begin
            seed = seeds[i];
            restart(8'($random(seed)));
            random_run(1500, 45, 25, 10);
            random_run(1500, 25, 45, 10);
            random_run(1000, 30, 30, 20);
            random_run(1000, 70, 20, 5);
            random_run(1000, 20, 70, 5);
        end

        decide(1'b0, 1'b0);
        repeat (2) @(negedge clk);
        #10;
        $display("edges checked = %0d, top hits = %0d, bottom hits = %0d, both = %0d, held = %0d",
                 checked_edges, hits_top, hits_bottom, holds_both, held_edges);
        $display("fast steps = %0d, clipped at the top = %0d, largest step = %0d lines",
                 fast_steps, fast_clipped_top, largest_step);
        if (hits_top == 0 || hits_bottom == 0 || holds_both == 0 || held_edges == 0)
            fail("saturation or a hold was never exercised");
        if (fast_steps == 0 || fast_clipped_top == 0 || largest_step != 15)
            fail("fast steps, their clipping or the largest step were never exercised");
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "tb_accumulator FAILED");
        $display("tb_accumulator PASSED");
        $finish;
    end

endmodule
