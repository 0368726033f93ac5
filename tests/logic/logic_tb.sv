// ovadsm logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 62.5;
    localparam int UNITS = 15;
    localparam int TAPS = 46;
    localparam int CIC_LATENCY = 4;
    localparam int REPORTED = 10;
    localparam real LSB = 1.0 / 16.0;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic [5:0]  coarse = 6'd0;
    logic [2:0]  fine = 3'd0;
    logic [14:0] unit_select;
    logic        clear;
    logic [4:0]  y;
    logic        overload;
    logic [16:0] data;
    logic        valid;

    ovadsm_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Reference state
    int pointer;
    int history [TAPS + CIC_LATENCY];
    int response [TAPS];
    int streak;
    bit streak_top;
    int clear_left;
    int flag_left;
    int quiet_left;
    int ticks;
    int y_expected;
    int data_expected;
    bit valid_expected;
    bit tripped;

    // Bench state
    int seed = 2718;
    int clocks;
    int checks;
    int failures;
    string case_name = "start";
    real integrator1;
    real integrator2;
    real largest1;
    real largest2;
    int at_ends;
    real levels [5] = '{0.81, 0.8, 0.78, 0.75, 0.72};

    // Checks and reports
    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= REPORTED) $display("FAIL %s, clock %0d: %s", case_name, clocks, what);
        end
    endtask

    function automatic logic [5:0] coarse_code(input int steps);
        return 6'((1 << steps) - 1);
    endfunction

    function automatic logic [2:0] fine_code(input int steps);
        return 3'((1 << steps) - 1);
    endfunction

    function automatic logic [14:0] expected_run(input int start, input int count);
        logic [14:0] run = '0;
        for (int i = 0; i < count; i++) run[(start + i) % UNITS] = 1'b1;
        return run;
    endfunction

    function automatic int ones(input logic [14:0] units);
        int total = 0;
        for (int k = 0; k < UNITS; k++) total += units[k];
        return total;
    endfunction

    function automatic int cic_reference();
        int total = 0;
        for (int j = 0; j < TAPS; j++) total += response[j] * history[j + CIC_LATENCY];
        return total;
    endfunction

    task automatic clear_reference();
        pointer = 0;
        for (int j = 0; j < TAPS + CIC_LATENCY; j++) history[j] = 0;
        streak = 0;
        streak_top = 1'b0;
        clear_left = 0;
        flag_left = 0;
        quiet_left = 16;
        ticks = 0;
        y_expected = 0;
        data_expected = 0;
        valid_expected = 1'b0;
        tripped = 1'b0;
        integrator1 = 0.0;
        integrator2 = 0.0;
    endtask

    // Compare every registered output with the reference
    task automatic check_outputs();
        check(!$isunknown(y) && $signed(y) == y_expected,
              $sformatf("y = %0d, expected %0d", $signed(y), y_expected));
        check(clear === (clear_left > 0), $sformatf("clear = %b, expected %0d", clear, clear_left > 0));
        check(overload === (flag_left > 0),
              $sformatf("overload = %b, expected %0d", overload, flag_left > 0));
        check(valid === valid_expected, $sformatf("valid = %b, expected %b", valid, valid_expected));
        check(!$isunknown(data) && $signed(data) == data_expected,
              $sformatf("data = %0d, expected %0d", $signed(data), data_expected));
    endtask

    // Drive one quantizer code a little over half a clock after the edge and check the units
    task automatic present(input logic [5:0] coarse_bits, input logic [2:0] fine_bits,
                           output logic [14:0] units);
        int count;
        count = 2 * $countones(coarse_bits) + $countones(fine_bits);
        #33;
        coarse = coarse_bits;
        fine = fine_bits;
        #2;
        units = unit_select;
        check(!$isunknown(units), $sformatf("unit_select = %b has unknown bits", units));
        check(ones(units) == count, $sformatf("unit_select = %b holds %0d units, count %0d", units, ones(units), count));
        check(units === expected_run(pointer, count),
              $sformatf("unit_select = %b, expected the run of %0d from unit %0d (%b)",
                        units, count, pointer, expected_run(pointer, count)));
    endtask

    // Take the clock edge and move the reference by one clock
    task automatic take_edge();
        int count;
        bit at_end, top;
        count = 2 * $countones(coarse) + $countones(fine);
        @(posedge clk);
        #1;
        clocks++;
        tripped = 1'b0;

        if (!reset_n) begin
            clear_reference();
        end else begin
            pointer = (pointer + count) % UNITS;
            y_expected = 2 * count - 15;

            for (int j = TAPS + CIC_LATENCY - 1; j > 0; j--) history[j] = history[j - 1];
            history[0] = y_expected;
            ticks++;
            valid_expected = ticks % 16 == 0;
            if (valid_expected) data_expected = cic_reference();

            at_end = count == 0 || count == 15;
            at_ends += at_end;
            top = count == 15;
            tripped = quiet_left == 0 && at_end && streak == 3 && streak_top == top;
            if (tripped || quiet_left > 0 || !at_end) begin
                streak = 0;
            end else begin
                streak = (streak > 0 && streak_top == top) ? streak + 1 : 1;
                streak_top = top;
            end
            quiet_left = tripped ? 18 : (quiet_left > 0 ? quiet_left - 1 : 0);
            clear_left = tripped ? 2 : (clear_left > 0 ? clear_left - 1 : 0);
            flag_left = tripped ? 24 : (flag_left > 0 ? flag_left - 1 : 0);
        end
        check_outputs();
    endtask

    task automatic step_bits(input logic [5:0] coarse_bits, input logic [2:0] fine_bits);
        logic [14:0] units;
        present(coarse_bits, fine_bits, units);
        take_edge();
    endtask

    task automatic step(input int coarse_steps, input int fine_steps);
        step_bits(coarse_code(coarse_steps), fine_code(fine_steps));
    endtask

    task automatic step_count(input int count);
        int coarse_steps;
        coarse_steps = count / 2 > 6 ? 6 : count / 2;
        step(coarse_steps, count - 2 * coarse_steps);
    endtask

    task automatic step_random();
        step($unsigned($random(seed)) % 7, $unsigned($random(seed)) % 4);
    endtask

    // One clock of the second-order loop with the block's units as the feedback DAC
    task automatic loop_step(input real u, output real feedback);
        real w, residue;
        int level, fine_steps;
        logic [14:0] units;

        w = u + integrator1 + integrator2;
        if (w > 8.0) w = 8.0;
        if (w < -8.0) w = -8.0;
        level = $rtoi($floor(4.0 * w + 0.5));
        if (level > 3) level = 3;
        if (level < -3) level = -3;
        residue = 4.0 * (w - level / 4.0);
        fine_steps = residue < -0.5 ? 0 : residue < 0.0 ? 1 : residue < 0.5 ? 2 : 3;

        present(coarse_code(level + 3), fine_code(fine_steps), units);
        feedback = -15.0 * LSB;
        for (int k = 0; k < UNITS; k++) if (units[k]) feedback += 2.0 * LSB;
        take_edge();

        integrator1 += u - feedback;
        integrator2 += integrator1;
        if ($abs(integrator1) > largest1) largest1 = $abs(integrator1);
        if ($abs(integrator2) > largest2) largest2 = $abs(integrator2);
        if (clear === 1'b1 || !reset_n) begin
            integrator1 = 0.0;
            integrator2 = 0.0;
        end
    endtask

    function automatic real sine(input real amplitude, input int n);
        return amplitude * $sin(2.0 * 3.14159265358979 * 3.0 * n / 256.0);
    endfunction

    // DC input in the loop: the detector must stay quiet and the mean must match
    task automatic loop_dc(input real u, input int length);
        real feedback, error;
        int raised;
        case_name = $sformatf("loop at a DC input of %0.4f", u);
        $display("case: %s, %0d clocks", case_name, length);
        error = 0.0;
        raised = 0;
        largest1 = 0.0;
        largest2 = 0.0;
        at_ends = 0;
        for (int n = 0; n < length; n++) begin
            loop_step(u, feedback);
            error += feedback - u;
            raised += overload === 1'b1 || clear === 1'b1;
        end
        $display("  mean error %0.6f, largest |I1| %0.4f and |I2| %0.4f, %0d clocks at an end",
                 error / length, largest1, largest2, at_ends);
        check(raised == 0, $sformatf("overload or clear raised in %0d clocks", raised));
        check($abs(error / length) < LSB / 8,
              $sformatf("mean error %0.5f of full scale", error / length));
    endtask

    // Overload sequences, counted from the first clock at an end
    task automatic expect_trip(input int count, input int length);
        for (int n = 1; n <= length; n++) begin
            step_count(count);
            if (n < 4) check(overload === 1'b0 && clear === 1'b0,
                             $sformatf("tripped after %0d clocks at count %0d", n, count));
            if (n == 4) check(overload === 1'b1 && clear === 1'b1,
                              $sformatf("no trip after 4 clocks at count %0d", count));
        end
    endtask

    task automatic expect_quiet(input int count, input int length);
        for (int n = 1; n <= length; n++) begin
            step_count(count);
            check(overload === 1'b0 && clear === 1'b0,
                  $sformatf("tripped after %0d clocks at count %0d", n, count));
        end
    endtask

    initial begin
        real feedback, error;
        int raised, cleared, late_trips, last_trip;
        logic last_clear;

        // Impulse response of three 16-clock moving sums
        for (int j = 0; j < TAPS; j++) response[j] = 0;
        for (int a = 0; a < 16; a++)
            for (int b = 0; b < 16; b++)
                for (int c = 0; c < 16; c++) response[a + b + c]++;

        clear_reference();

        // Reset
        case_name = "reset";
        $display("case: %s", case_name);
        #5 reset_n = 1'b0;
        #5 check_outputs();
        @(posedge clk);
        #1;
        step(0, 0);
        step(3, 1);
        #20 reset_n = 1'b1;
        take_edge();

        // Every split of every count, twice
        case_name = "code sweep";
        $display("case: %s", case_name);
        for (int pass = 0; pass < 2; pass++)
            for (int c = 0; c <= 6; c++)
                for (int f = 0; f <= 3; f++) step(c, f);

        // Random codes
        case_name = "random codes";
        $display("case: %s, 600 clocks", case_name);
        for (int n = 0; n < 600; n++) step_random();

        // Codes with bubbles, which count by their ones
        case_name = "codes with bubbles";
        $display("case: %s, 300 clocks", case_name);
        for (int n = 0; n < 300; n++) step_bits(6'($random(seed)), 3'($random(seed)));

        // Overload detector
        case_name = "overload at the ends";
        $display("case: %s", case_name);
        step_count(7);
        expect_quiet(15, 3);
        expect_quiet(7, 20);
        expect_quiet(0, 3);
        expect_quiet(8, 20);
        expect_trip(15, 4);
        for (int n = 0; n < 24; n++) step_count(7);
        check(overload === 1'b0, "overload held longer than 24 clocks");
        expect_trip(0, 4);
        for (int n = 0; n < 24; n++) step_count(9);
        for (int n = 0; n < 4; n++) begin
            expect_quiet(15, 2);
            expect_quiet(0, 2);
        end
        for (int n = 0; n < 20; n++) step_count(6);
        expect_quiet(15, 3);
        expect_quiet(0, 1);
        expect_quiet(15, 3);
        expect_quiet(14, 1);
        expect_quiet(15, 3);
        for (int n = 0; n < 20; n++) step_count(5);
        expect_trip(15, 12);
        for (int n = 0; n < 20; n++) step_count(8);

        // Reset in the middle of a run
        case_name = "reset during a run";
        $display("case: %s", case_name);
        for (int n = 0; n < 37; n++) step_random();
        #20 reset_n = 1'b0;
        clear_reference();
        #1 check_outputs();
        check(unit_select === expected_run(0, ones(unit_select)) && ones(unit_select) == 2 * $countones(coarse) + $countones(fine),
              $sformatf("unit_select = %b does not start at unit 0 in reset", unit_select));
        step(5, 2);
        step(2, 3);
        #40 reset_n = 1'b1;
        take_edge();
        for (int n = 0; n < 60; n++) step_random();

        // The loop
        loop_dc(0.3, 500);

        case_name = "loop with a sine at 13/16 of full scale";
        $display("case: %s, 1024 clocks", case_name);
        raised = 0;
        largest1 = 0.0;
        largest2 = 0.0;
        at_ends = 0;
        for (int n = 0; n < 1024; n++) begin
            loop_step(sine(13.0 / 16.0, n), feedback);
            raised += overload === 1'b1 || clear === 1'b1;
        end
        $display("  largest |I1| %0.4f and |I2| %0.4f, %0d clocks at an end", largest1, largest2, at_ends);
        check(raised == 0, $sformatf("overload or clear raised in %0d clocks", raised));

        loop_dc(13.0 / 16.0, 2000);
        loop_dc(-13.0 / 16.0, 2000);
        foreach (levels[i]) begin
            loop_dc(levels[i], 500);
            loop_dc(-levels[i], 500);
        end

        case_name = "loop with a sine at -6 dBFS";
        $display("case: %s, 512 clocks", case_name);
        error = 0.0;
        raised = 0;
        largest1 = 0.0;
        largest2 = 0.0;
        at_ends = 0;
        for (int n = 0; n < 512; n++) begin
            loop_step(sine(0.5, n), feedback);
            error += feedback - sine(0.5, n);
            raised += overload === 1'b1;
        end
        $display("  mean error %0.6f, largest |I1| %0.4f and |I2| %0.4f, %0d clocks at an end",
                 error / 512, largest1, largest2, at_ends);
        check(raised == 0, $sformatf("overload raised in %0d clocks", raised));
        check($abs(error / 512) < LSB / 8, $sformatf("mean error %0.5f of full scale", error / 512));

        // Burst of 1.2 of full scale for 100 clocks, then -6 dBFS again
        case_name = "loop with a burst of 1.2 of full scale";
        $display("case: %s", case_name);
        raised = 0;
        cleared = 0;
        for (int n = 0; n < 100; n++) begin
            loop_step(1.2, feedback);
            raised += overload === 1'b1;
            cleared += clear === 1'b1;
        end
        check(raised > 0, "no overload during the burst");
        check(cleared > 0, "no clear during the burst");
        error = 0.0;
        late_trips = 0;
        last_trip = -1;
        last_clear = clear;
        for (int n = 0; n < 64; n++) begin
            loop_step(sine(0.5, n), feedback);
            if (clear === 1'b1 && last_clear === 1'b0) last_trip = n;
            if (n >= 16) begin
                late_trips += clear === 1'b1 && last_clear === 1'b0;
                if (n < 48) error += feedback - sine(0.5, n);
            end
            last_clear = clear;
        end
        $display("  %0d clocks with overload and %0d with clear in the burst", raised, cleared);
        if (last_trip < 0) $display("  no trip after the burst");
        else $display("  last trip %0d clocks after the burst", last_trip);
        $display("  mean error %0.6f from 16 to 48 clocks after the burst", error / 32);
        check(late_trips == 0, $sformatf("%0d trips later than 16 clocks after the burst", late_trips));
        check($abs(error / 32) < LSB / 2,
              $sformatf("mean error %0.5f of full scale from 16 to 48 clocks after the burst", error / 32));

        case_name = "end";
        check(checks > 1000, $sformatf("only %0d checks were made", checks));
        $display("%0d checks in %0d clocks", checks, clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
