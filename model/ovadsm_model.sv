// ovadsm timed model

`timescale 1ns / 1ps

module ovadsm_model;

    localparam real GAP = 1.0;
    localparam real COARSE_DECISION = 2.0;
    localparam real FINE_DECISION = 2.0;
    localparam int STEPS = 16;
    // The residue DAC taps sit on the ladder for the nominal Cs = 3 Cf, so a slip of
    // Cs or Cf moves the residue's gain and its DAC weight apart.
    localparam real LADDER_RATIO = 4.0 / 3.0;

    // Run options
    typedef enum {DC, TONE, RAMP, BURST, TABLE} input_kind_t;
    string parameter_path, output_path, input_kind, table_path;
    input_kind_t kind;
    int clocks, seed, mismatch_seed, noise_seed;
    bit noise_on, mismatch_on;
    real level, amplitude_dbfs, amplitude, frequency, ramp_from, ramp_to;
    real amplitude2_dbfs, amplitude2, frequency2;
    int ramp_start, ramp_stop, burst_start, burst_clocks, slip_unit;
    real burst_level, slip_factor;
    real input_table[$];

    // Parameter file
    string names[$];
    string values[$];
    string known[$];

    task automatic load_parameters(input string path);
        int fd, count, line_number;
        string line, name, value, extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot read parameter file %s", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            value = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count <= 0 || name == "") continue;
            if (count != 2) $fatal(1, "%s line %0d: expected 'name value'", path, line_number);
            if (!is_known(name)) $fatal(1, "%s line %0d: unknown name %s", path, line_number, name);
            foreach (names[i])
                if (names[i] == name) $fatal(1, "%s line %0d: %s given twice", path, line_number, name);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(fd);
        foreach (known[i])
            void'(text_of(known[i]));
    endtask

    function automatic bit is_known(input string name);
        foreach (known[i])
            if (known[i] == name) return 1;
        return 0;
    endfunction

    function automatic string text_of(input string name);
        foreach (names[i])
            if (names[i] == name) return values[i];
        $fatal(1, "parameter %s missing from %s", name, parameter_path);
        return "";
    endfunction

    function automatic real number(input string name);
        real result;
        string rest;
        rest = "";
        if ($sscanf(text_of(name), "%f%s", result, rest) != 1)
            $fatal(1, "parameter %s: '%s' is not a number", name, text_of(name));
        return result;
    endfunction

    function automatic real positive(input string name);
        real result;
        result = number(name);
        if (result <= 0.0) $fatal(1, "parameter %s must be positive", name);
        return result;
    endfunction

    function automatic real fraction(input string name);
        real result;
        result = number(name);
        if (result < 0.0 || result >= 1.0) $fatal(1, "parameter %s must lie in [0, 1)", name);
        return result;
    endfunction

    // A settling figure may be slightly negative where a block overshoots its final
    // value; the exponential then settles completely
    function automatic real settling(input string name);
        real result;
        result = number(name);
        if (result <= -1.0 || result >= 1.0) $fatal(1, "parameter %s must lie in (-1, 1)", name);
        return result;
    endfunction

    // Channel parameters
    real period, vref, cu, cu_sigma, ci1, cin2, c2, c3, ci2, cs, cf;
    real int1_gain, int1_leak, int1_droop, int1_settle, int2_gain, int2_leak, int2_settle;
    real res_gain, res_settle, coarse_sigma, fine_sigma, ktc_vrms, ota_noise_vrms;
    real coarse_threshold[6], fine_threshold[3];
    real unit_weight[16], unit_sum;
    real tau1, tau2;
    string corner;

    // Logic
    logic        clk_p1 = 1'b0;
    logic        reset_n = 1'b0;
    logic [5:0]  coarse_register = 6'd0;
    logic [2:0]  fine_latch = 3'd0;
    logic [5:0]  coarse_latch = 6'd0;
    wire  [14:0] unit_select;
    wire         clear;
    wire  [4:0]  y;
    wire         overload;
    wire  [16:0] data;
    wire         valid;

    ovadsm_logic channel_logic (
        .clk(clk_p1),
        .reset_n(reset_n),
        .coarse(coarse_register),
        .fine(fine_latch),
        .unit_select(unit_select),
        .clear(clear),
        .y(y),
        .overload(overload),
        .data(data),
        .valid(valid)
    );

    // Analog state, volts
    bit  p2 = 0;
    bit  p2_held = 0;
    real q1 = 0.0, v1 = 0.0, s2 = 0.0, v2 = 0.0;
    real sampled_input = 0.0, feedback = 0.0;
    real residue = 0.0, v2_held = 0.0;

    // Sum the feedback charge of the 15 units
    always @(unit_select) begin
        feedback = 0.0;
        for (int k = 0; k < 15; k++)
            feedback += unit_weight[k] * (unit_select[k] ? vref : -vref);
    end

    // Input in fractions of full scale
    function automatic real row_time(input real row);
        return (row + 1.0) * period - GAP;
    endfunction

    // the tone, and the second (adjacent) tone where +tone2_dbfs is given
    function automatic real tone(input real t);
        return amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * t * 1e-9)
               + amplitude2 * $sin(2.0 * 3.14159265358979323846 * frequency2 * t * 1e-9);
    endfunction

    function automatic real input_at(input real t);
        int index;
        if (kind == DC) return level;
        if (kind == TONE) return tone(t);
        if (kind == RAMP) begin
            if (t <= row_time(ramp_start)) return ramp_from;
            if (t >= row_time(ramp_stop)) return ramp_to;
            return ramp_from + (ramp_to - ramp_from) * (t - row_time(ramp_start))
                   / (row_time(ramp_stop) - row_time(ramp_start));
        end
        if (kind == BURST) begin
            if (t >= row_time(burst_start) - period / 4.0
                && t < row_time(burst_start + burst_clocks) - period / 4.0) return burst_level;
            return tone(t);
        end

        // Hold each table value from mid-P2 before its row to mid-P2 after it, so that
        // the direct path and the first integrator both take it
        index = $floor((t - 0.75 * period) / period);
        if (index < 0) index = 0;
        if (index >= input_table.size()) index = input_table.size() - 1;
        return input_table[index];
    endfunction

    function automatic real relax(input real value, input real target, input real tau, input real step);
        if (tau <= 0.0) return target;
        return target + (value - target) * $exp(-step / tau);
    endfunction

    function real mismatch_normal();
        return $dist_normal(mismatch_seed, 0, 1000000) * 1e-6;
    endfunction

    function real noise_normal();
        return $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    endfunction

    // Move both integrators to the given time
    task automatic advance(input real end_time);
        real step, target1, target2;
        while ($realtime < end_time - 1e-6) begin
            step = end_time - $realtime;
            if (step > period / STEPS) step = period / STEPS;
            #(step);
            if (clear || !reset_n) begin
                q1 = 0.0;
                v1 = 0.0;
                s2 = 0.0;
                v2 = 0.0;
            end else begin
                // In P2 the OTA holds V1 below its P1 value by the droop fraction, the
                // share that its finite gain leaves on the summing node with the units on it
                target1 = q1;
                if (p2 && !p2_held) target1 = (1.0 - int1_droop) * ((1.0 - int1_leak) * q1
                                  + int1_gain * (unit_sum * sampled_input - feedback) / ci1);
                v1 = relax(v1, target1, tau1, step);
                target2 = (cin2 * input_at($realtime) * vref + c3 * v1) / ci2 + s2;
                if (p2 && !p2_held) target2 = (cin2 * input_at($realtime) * vref + c3 * v1) / ci2
                                  + (1.0 - int2_leak) * s2 + int2_gain * c2 * v1 / ci2;
                v2 = relax(v2, target2, tau2, step);
            end
        end
    endtask

    // Row records
    real row_u[], row_us[], row_v1[], row_v2[];
    int  row_coarse[], row_fine[], row_clear[];
    logic [14:0] row_select[];

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int ones(input logic [14:0] bits);
        int total = 0;
        for (int i = 0; i < 15; i++) total += bits[i];
        return total;
    endfunction

    int fd_out;
    real e2, e2_max, v1_peak, v2_peak;
    int code_errors, count_errors, pointer_errors, overload_clocks, model_code;
    int pointer = -1;

    initial begin
        int fd, coarse_count;
        real t0, target, input_noise, dac, unit_p, unit_n;
        string line, label;

        // Options
        if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "+params=FILE is required");
        if (!$value$plusargs("out=%s", output_path)) $fatal(1, "+out=FILE is required");
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 4096;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("input=%s", input_kind)) input_kind = "tone";
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -6.0;
        if (!$value$plusargs("frequency_hz=%f", frequency)) frequency = 160156.25;
        if (!$value$plusargs("tone2_dbfs=%f", amplitude2_dbfs)) amplitude2_dbfs = -1000.0;
        if (!$value$plusargs("tone2_hz=%f", frequency2)) frequency2 = 0.0;
        if (!$value$plusargs("ramp_from=%f", ramp_from)) ramp_from = -0.8;
        if (!$value$plusargs("ramp_to=%f", ramp_to)) ramp_to = 0.8;
        if (!$value$plusargs("ramp_start=%d", ramp_start)) ramp_start = 8;
        if (!$value$plusargs("ramp_stop=%d", ramp_stop)) ramp_stop = clocks - 8;
        if (!$value$plusargs("burst_start=%d", burst_start)) burst_start = 512;
        if (!$value$plusargs("burst_clocks=%d", burst_clocks)) burst_clocks = 100;
        if (!$value$plusargs("burst_level=%f", burst_level)) burst_level = 1.2;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("mismatch=%d", mismatch_on)) mismatch_on = 1;
        if (!$value$plusargs("slip_unit=%d", slip_unit)) slip_unit = -1;
        if (!$value$plusargs("slip_factor=%f", slip_factor)) slip_factor = 1.0;
        if (clocks < 4) $fatal(1, "+clocks must be at least 4");
        amplitude = 10.0 ** (amplitude_dbfs / 20.0);
        amplitude2 = amplitude2_dbfs > -999.0 ? 10.0 ** (amplitude2_dbfs / 20.0) : 0.0;
        if (input_kind == "dc") kind = DC;
        else if (input_kind == "tone") kind = TONE;
        else if (input_kind == "ramp") kind = RAMP;
        else if (input_kind == "burst") kind = BURST;
        else if (input_kind == "table") kind = TABLE;
        else $fatal(1, "+input must be dc, tone, ramp, burst or table, not %s", input_kind);
        if (kind == RAMP && ramp_stop <= ramp_start) $fatal(1, "+ramp_stop must follow +ramp_start");

        // Table input
        if (kind == TABLE) begin
            real entry;
            if (!$value$plusargs("table=%s", table_path)) $fatal(1, "+table=FILE is required");
            fd = $fopen(table_path, "r");
            if (fd == 0) $fatal(1, "cannot read table %s", table_path);
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                if (line.len() == 0 || line[0] == "#") continue;
                label = "";
                if ($sscanf(line, "%s", label) <= 0) continue;
                if ($sscanf(line, "%f%s", entry, label) != 1)
                    $fatal(1, "table %s: bad line '%s'", table_path, line);
                input_table.push_back(entry);
            end
            $fclose(fd);
            if (input_table.size() < clocks) $fatal(1, "input_table %s has %0d values for %0d clocks",
                                              table_path, input_table.size(), clocks);
        end

        // Names the parameter file must give
        known = '{"corner", "lowpower", "temp_c", "period_s", "vref_v", "cu_f", "cu_sigma_rel",
                  "ci1_f", "cin2_f", "c2_f", "c3_f", "ci2_f", "cs_f", "cf_f",
                  "int1_gain", "int1_leak", "int1_droop", "int1_settle", "int2_gain", "int2_leak", "int2_settle",
                  "res_gain", "res_settle",
                  "coarse_threshold0_v", "coarse_threshold1_v", "coarse_threshold2_v",
                  "coarse_threshold3_v", "coarse_threshold4_v", "coarse_threshold5_v",
                  "fine_threshold0_v", "fine_threshold1_v", "fine_threshold2_v",
                  "coarse_sigma_v", "fine_sigma_v", "ktc_vrms", "ota_noise_vrms"};
        load_parameters(parameter_path);
        corner = text_of("corner");
        void'(number("lowpower"));
        void'(number("temp_c"));
        period = positive("period_s") * 1e9;
        vref = positive("vref_v");
        cu = positive("cu_f");
        cu_sigma = number("cu_sigma_rel");
        ci1 = positive("ci1_f");
        cin2 = positive("cin2_f");
        c2 = positive("c2_f");
        c3 = positive("c3_f");
        ci2 = positive("ci2_f");
        cs = positive("cs_f");
        cf = positive("cf_f");
        int1_gain = positive("int1_gain");
        int1_leak = fraction("int1_leak");
        int1_droop = settling("int1_droop");
        int1_settle = settling("int1_settle");
        int2_gain = positive("int2_gain");
        int2_leak = fraction("int2_leak");
        int2_settle = settling("int2_settle");
        res_gain = positive("res_gain");
        res_settle = settling("res_settle");
        for (int i = 0; i < 6; i++) coarse_threshold[i] = number($sformatf("coarse_threshold%0d_v", i));
        for (int i = 0; i < 3; i++) fine_threshold[i] = number($sformatf("fine_threshold%0d_v", i));
        coarse_sigma = number("coarse_sigma_v");
        fine_sigma = number("fine_sigma_v");
        ktc_vrms = number("ktc_vrms");
        ota_noise_vrms = number("ota_noise_vrms");
        if (cu_sigma < 0 || coarse_sigma < 0 || fine_sigma < 0 || ktc_vrms < 0 || ota_noise_vrms < 0)
            $fatal(1, "sigmas and noise must not be negative");

        // Settling time constants from the fraction left at the end of P2
        tau1 = int1_settle > 0.0 ? -(period / 2.0 - GAP) / $ln(int1_settle) : 0.0;
        tau2 = int2_settle > 0.0 ? -(period / 2.0 - GAP) / $ln(int2_settle) : 0.0;

        // Draw mismatch and offsets, then keep noise on its own seed
        mismatch_seed = seed;
        noise_seed = seed + 7919;
        unit_sum = 0.0;
        for (int k = 0; k < 16; k++) begin
            unit_p = cu * (1.0 + cu_sigma * mismatch_normal());
            unit_n = cu * (1.0 + cu_sigma * mismatch_normal());
            unit_weight[k] = mismatch_on ? (unit_p + unit_n) / 2.0 : cu;
            if (k == slip_unit) unit_weight[k] *= slip_factor;
            unit_sum += unit_weight[k];
        end
        for (int i = 0; i < 6; i++) begin
            target = coarse_sigma * mismatch_normal();
            if (mismatch_on) coarse_threshold[i] += target;
        end
        for (int i = 0; i < 3; i++) begin
            target = fine_sigma * mismatch_normal();
            if (mismatch_on) fine_threshold[i] += target;
        end

        row_u = new[clocks];
        row_us = new[clocks];
        row_v1 = new[clocks];
        row_v2 = new[clocks];
        row_coarse = new[clocks];
        row_fine = new[clocks];
        row_clear = new[clocks];
        row_select = new[clocks];

        fd_out = $fopen(output_path, "w");
        if (fd_out == 0) $fatal(1, "cannot write %s", output_path);
        $fdisplay(fd_out, "# ovadsm model, params %s, corner %s, seed %0d, input %s, noise %0d, mismatch %0d",
                  parameter_path, corner, seed, input_kind, noise_on, mismatch_on);
        $fdisplay(fd_out, "# clock u v1 v2 coarse fine y16 unit_select clear overload data valid us");

        e2_max = 0.0;
        v1_peak = 0.0;
        v2_peak = 0.0;
        code_errors = 0;
        count_errors = 0;
        pointer_errors = 0;
        overload_clocks = 0;

        // Clock by clock; clock m's rows finish two clocks later
        for (int m = 0; m < clocks + 2; m++) begin
            t0 = m * period;

            // P1: the coarse flash decides on the V2 sampled at the end of the last P2
            clk_p1 = 1'b1;
            advance(t0 + 0.5);
            if (m >= 2) write_row(m - 2);
            advance(t0 - GAP + COARSE_DECISION);
            for (int i = 0; i < 6; i++) coarse_latch[i] = v2_held > coarse_threshold[i];

            // Amplify the residue of the comparators' own D1
            dac = ($countones(coarse_latch) - 3) / 4.0 * (vref / 2.0) * LADDER_RATIO;
            target = res_gain * (v2_held - cs / (cs + cf) * dac);
            residue = target + res_settle * (residue - target);

            // End of P1: the units and the fine flash sample
            advance(t0 + period / 2.0 - GAP);
            input_noise = ktc_vrms * noise_normal() + ota_noise_vrms * noise_normal();
            sampled_input = input_at($realtime) * vref + (noise_on ? input_noise : 0.0);
            if (m >= 1 && m - 1 < clocks) row_us[m - 1] = input_at($realtime);
            clk_p1 = 1'b0;
            advance(t0 + period / 2.0);

            // P2: D1 registered, the fine flash fires, both integrators step. A P2 that
            // starts under a clear transfers nothing, even once the clear lifts in it.
            p2 = 1;
            p2_held = clear || !reset_n;
            coarse_register = coarse_latch;
            advance(t0 + period / 2.0 + FINE_DECISION);
            fine_latch = {residue > fine_threshold[2], residue > fine_threshold[1], residue > fine_threshold[0]};

            // Release the reset in the middle of the second clock's P2, as the bench does
            if (m == 1) begin
                advance(t0 + 0.75 * period);
                reset_n = 1'b1;
            end
            advance(t0 + period - GAP);
            if (m >= 1 && m - 1 < clocks) row_select[m - 1] = unit_select;

            // End of P2: commit the charge, sample V2
            if (!p2_held) begin
                q1 = (1.0 - int1_leak) * q1 + int1_gain * (unit_sum * sampled_input - feedback) / ci1;
                s2 = (1.0 - int2_leak) * s2 + int2_gain * c2 * v1 / ci2;
            end
            p2 = 0;
            v2_held = v2;
            coarse_count = 0;
            for (int i = 0; i < 6; i++) coarse_count += v2 > coarse_threshold[i];
            if (m < clocks) begin
                row_u[m] = input_at($realtime);
                row_v1[m] = v1;
                row_v2[m] = v2;
                row_clear[m] = clear || !reset_n;
            end
            if (m >= 1 && m - 1 < clocks) row_fine[m - 1] = $countones(fine_latch);
            if (m < clocks) row_coarse[m] = coarse_count;
            advance(t0 + period);
        end

        $fclose(fd_out);
        $display("model_e2_max_lsb = %.4f", e2_max);
        $display("model_v1_peak_v = %.4f", v1_peak);
        $display("model_v2_peak_v = %.4f", v2_peak);
        $display("model_code_errors = %0d", code_errors);
        $display("model_unit_count_errors = %0d", count_errors);
        $display("model_pointer_errors = %0d", pointer_errors);
        $display("model_overload_clocks = %0d", overload_clocks);
        if (code_errors != 0) $fatal(1, "the logic's code differs from the model's quantizer");
        $finish;
    end

    // Check that each run of units starts where the last one ended
    task automatic check_pointer(input logic [14:0] select, input int count);
        int start;
        start = -1;
        for (int k = 0; k < 15; k++)
            if (select[k] && !select[(k + 14) % 15]) start = k;
        if (start >= 0) begin
            if (pointer >= 0 && start != pointer) pointer_errors++;
            pointer = start;
        end
        if (pointer >= 0) pointer = (pointer + count) % 15;
    endtask

    // Write one row once the logic has registered its code
    task automatic write_row(input int row);
        model_code = 2 * (2 * row_coarse[row] + row_fine[row]) - 15;
        if (row >= 2) begin
            if ($signed(y) != model_code) code_errors++;
            if (ones(row_select[row]) != 2 * row_coarse[row] + row_fine[row])
                count_errors++;
            check_pointer(row_select[row], 2 * row_coarse[row] + row_fine[row]);
            e2 = magnitude($signed(y) - 16.0 * row_v2[row] / (vref / 2.0));
            if (e2 > e2_max) e2_max = e2;
            if (magnitude(row_v1[row]) > v1_peak) v1_peak = magnitude(row_v1[row]);
            if (magnitude(row_v2[row]) > v2_peak) v2_peak = magnitude(row_v2[row]);
            if (overload) overload_clocks++;
        end
        $fdisplay(fd_out, "%0d %.9e %.9e %.9e %0d %0d %0d %015b %0d %0d %0d %0d %.9e",
                  row, row_u[row], row_v1[row], row_v2[row], row_coarse[row], row_fine[row],
                  $signed(y), row_select[row], row_clear[row], overload, $signed(data), valid,
                  row_us[row]);
    endtask

endmodule
