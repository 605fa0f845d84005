// Reset testbench of the accumulator, failing on any unknown output

`timescale 1ns / 1ps

module tb_reset;

    logic         clk;
    logic         rst_n;
    logic         above = 1'b0;
    logic         below = 1'b0;
    logic         far_above = 1'b0;
    logic         far_below = 1'b0;
    logic [7:0]   preset = 8'd128;
    logic [7:0]   code;
    logic [6:0]   fine;
    logic [255:0] unit_on;

    logic clock_running = 1'b0;
    logic release_with_fall = 1'b0;
    logic release_after_fall = 1'b0;
    logic watching = 1'b0;
    int   unknown_outputs = 0;
    int   failures = 0;

    logic [14:0]  mixed_count;
    logic [254:0] mixed_lines;
    logic [1:0]   mixed_sync;
    logic         mixed_rising;

    logic [7:0] presets[6] = '{8'd127, 8'd128, 8'd0, 8'd255, 8'd16, 8'd85};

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

    // Clock generator
    // It can release rst_n in the same time step as a falling
    // edge, either before the flops wake (they see the release) or after
    // them (they still see reset).
    always begin
        wait (clock_running);
        clk = 1'b1;
        #500;
        if (release_with_fall) begin
            rst_n = 1'b1;
            release_with_fall = 1'b0;
        end
        clk = 1'b0;
        if (release_after_fall) begin
            #0;
            #0;
            rst_n = 1'b1;
            release_after_fall = 1'b0;
        end
        #500;
    end

    function automatic logic [255:0] thermometer(input int units);
        logic [255:0] lines;
        for (int k = 0; k < 256; k++)
            lines[k] = (k < units);
        return lines;
    endfunction

    function automatic int loaded(input logic [7:0] value);
        return 128 * value + 64;
    endfunction

    // Slow inner step of the first two equal decisions, clipped at the ends
    function automatic int step(input int count, input logic up);
        int size;
        size = (count >= 64) ? count / 64 : 1;
        if (up)
            return (count + size > 32767) ? 32767 : count + size;
        return (count < size) ? 0 : count - size;
    endfunction

    // Wait after a step to count, from the power of two at or below it
    function automatic int wait_length(input int count);
        int power = 1;
        while (power * 2 <= count)
            power *= 2;
        return $rtoi($ceil(1000.0 / real'(power))) - 1;
    endfunction

    // Icarus 13 gives a wrong 1 for $isunknown of a concatenation of nets,
    // so each output is tested on its own.
    function automatic logic unknown_now;
        return $isunknown(code) || $isunknown(fine) || $isunknown(unit_on);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_count(input int count, input string where);
        if (code !== 8'(count / 128) || fine !== 7'(count % 128)
            || unit_on !== thermometer(count / 128))
            fail($sformatf("%s: code %0d fine %0d, expected K %0d", where, code, fine, count));
    endtask

    // Unknown outputs
    // From the first low rst_n on, 1 ps after every change and every 7 ns.
    // The 1 ps lets code, fine and unit_on settle from the same event, since
    // they update in different delta cycles of one time step.
    always @(negedge rst_n)
        watching <= 1'b1;

    always @(code or fine or unit_on) begin
        #0.001;
        if (watching && unknown_now())
            unknown_outputs++;
    end

    always #7
        if (watching && unknown_now())
            unknown_outputs++;

    task automatic falling_edge;
        @(negedge clk);
        #1;
    endtask

    task automatic hold_reset(input logic [7:0] value);
        @(posedge clk);
        #200 rst_n = 1'b0;
        #0.001 expect_count(0, "asynchronous clear while running");
        if (dut.run !== '0 || dut.wait_count !== '0)
            fail("run or wait not cleared at once");
        preset = value;
        repeat (2) falling_edge();
        expect_count(0, "reset held");
    endtask

    // Release rst_n against a falling edge and follow K to the second count
    //   mode 0  1 ps before the edge
    //   mode 1  same instant, flops see the release
    //   mode 2  same instant, flops see reset
    //   mode 3  1 ps after the edge
    // With inject set, the flops are overwritten right after that edge with
    // a mixed count, lines out of step with it, a stale wait, a full run in
    // the held direction and a first synchroniser flop that resolved either
    // way, as a marginal release can leave them on silicon.
    task automatic release_near_edge(input logic [7:0] value, input logic up,
                                     input int mode, input logic inject,
                                     input logic resolved_high);
        int loads_expected;
        int loads_seen;
        int first;
        int second;

        hold_reset(value);
        below = up;
        above = !up;
        @(posedge clk);
        case (mode)
            0: begin
                #499.999 rst_n = 1'b1;
            end
            1: release_with_fall = 1'b1;
            2: release_after_fall = 1'b1;
            3: begin
                #500.001 rst_n = 1'b1;
            end
        endcase
        if (mode == 3)
            #0.001;
        else
            @(negedge clk);
        #0.001;
        if (rst_n !== 1'b1)
            fail($sformatf("mode %0d did not release", mode));

        if (inject) begin
            mixed_count = 15'(dut.count ^ loaded(value)) | 15'h4081;
            mixed_lines = 255'(~thermometer(mixed_count / 128));
            mixed_sync = {1'b0, resolved_high};
            mixed_rising = up;
            force dut.count = mixed_count;
            force dut.lines = mixed_lines;
            force dut.release_sync = mixed_sync;
            force dut.run = '1;
            force dut.rising = mixed_rising;
            force dut.wait_count = 11'd1234;
            #0.001;
            release dut.count;
            release dut.lines;
            release dut.release_sync;
            release dut.run;
            release dut.rising;
            release dut.wait_count;
            loads_expected = resolved_high ? 1 : 2;
        end else begin
            #1;
            if (mode <= 1) begin
                expect_count(loaded(value), $sformatf("mode %0d edge at release", mode));
                loads_expected = 1;
            end else begin
                expect_count(0, $sformatf("mode %0d edge at release", mode));
                loads_expected = 2;
            end
        end

        // The run holds through the wait after the first count, and the
        // second count is still a slow step.
        first = step(loaded(value), up);
        second = step(first, up);
        loads_seen = 0;
        for (int n = 0; n < 4; n++) begin
            falling_edge();
            if (dut.count === 15'(loaded(value)) && unit_on === thermometer(value)
                && loads_seen < loads_expected) begin
                loads_seen++;
            end else begin
                expect_count(first, $sformatf("mode %0d inject %0b first count", mode, inject));
                break;
            end
        end
        if (loads_seen != loads_expected)
            fail($sformatf("mode %0d inject %0b: %0d PRESET loads, expected %0d",
                           mode, inject, loads_seen, loads_expected));
        if (dut.wait_count !== 11'((first != loaded(value)) ? wait_length(first) : 0))
            fail($sformatf("mode %0d inject %0b: wait %0d after the first count",
                           mode, inject, dut.wait_count));
        if (first != loaded(value))
            repeat (wait_length(first)) begin
                falling_edge();
                expect_count(first, "wait after the first count");
            end
        falling_edge();
        expect_count(second, "second count");
    endtask

    initial begin
        // Power-up with the clock not running
        #1 rst_n = 1'b0;
        #0.001;
        if (unknown_now())
            fail("outputs unknown 1 ps after rst_n first went low");
        expect_count(0, "power-up clear without clock");
        #2000;
        expect_count(0, "power-up clear, clock stopped");

        // Clock starts under reset
        clock_running = 1'b1;
        repeat (3) falling_edge();
        expect_count(0, "clock running under reset");

        // Ordinary release in mid-cycle
        below = 1'b1;
        @(posedge clk);
        #200 rst_n = 1'b1;
        falling_edge();
        expect_count(16448, "first edge after release");
        falling_edge();
        expect_count(16448, "second edge after release");
        falling_edge();
        expect_count(16705, "first counting edge");
        falling_edge();
        expect_count(16966, "second counting edge");

        // Reset while the clock is stopped low
        clock_running = 1'b0;
        #800 rst_n = 1'b0;
        if (clk !== 1'b0)
            fail("clock did not stop low");
        #0.001 expect_count(0, "asynchronous clear, clock stopped low");
        #5000 expect_count(0, "clear held, clock stopped low");
        rst_n = 1'b1;
        #5000 expect_count(0, "released without clock");
        clock_running = 1'b1;

        // Release against a falling edge
        foreach (presets[i])
            for (int mode = 0; mode < 4; mode++) begin
                release_near_edge(presets[i], presets[i] != 8'd255, mode, 1'b0, 1'b0);
                release_near_edge(presets[i], presets[i] == 8'd0, mode, 1'b0, 1'b0);
            end
        for (int mode = 1; mode < 3; mode++) begin
            release_near_edge(8'd127, 1'b1, mode, 1'b1, 1'b0);
            release_near_edge(8'd127, 1'b0, mode, 1'b1, 1'b1);
            release_near_edge(8'd128, 1'b1, mode, 1'b1, 1'b1);
            release_near_edge(8'd16, 1'b0, mode, 1'b1, 1'b0);
        end

        falling_edge();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (unknown_outputs != 0 || failures != 0)
            $fatal(1, "tb_reset FAILED");
        $display("tb_reset PASSED");
        $finish;
    end

endmodule
