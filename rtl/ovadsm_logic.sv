// ovadsm channel logic

`timescale 1ns / 1ps

module ovadsm_logic #(
    parameter int OVERLOAD_CLOCKS = 4,
    parameter int CLEAR_CLOCKS = 2,
    parameter int BLANK_CLOCKS = 16,
    parameter int FLAG_CLOCKS = 24
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [5:0]  coarse,
    input  logic [2:0]  fine,
    output logic [14:0] unit_select,
    output logic        clear,
    output logic [4:0]  y,
    output logic        overload,
    output logic [16:0] data,
    output logic        valid
);

    logic [3:0] count;

    // Count units at VREFP: two for each coarse step, one for each fine step
    function automatic logic [3:0] units_high(input logic [5:0] coarse_code, input logic [2:0] fine_code);
        logic [3:0] total;
        total = 4'd0;
        for (int i = 0; i < 6; i++) total = total + {2'b00, coarse_code[i], 1'b0};
        for (int i = 0; i < 3; i++) total = total + {3'b000, fine_code[i]};
        return total;
    endfunction

    assign count = units_high(coarse, fine);

    rotation rotation (
        .clk(clk),
        .reset_n(reset_n),
        .coarse(coarse),
        .fine(fine),
        .count(count),
        .unit_select(unit_select)
    );

    // Register the output code 16 Y = 2 count - 15
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) y <= 5'd0;
        else y <= {count, 1'b0} - 5'd15;
    end

    overload_detector #(
        .OVERLOAD_CLOCKS(OVERLOAD_CLOCKS),
        .CLEAR_CLOCKS(CLEAR_CLOCKS),
        .BLANK_CLOCKS(BLANK_CLOCKS),
        .FLAG_CLOCKS(FLAG_CLOCKS)
    ) overload_detector (
        .clk(clk),
        .reset_n(reset_n),
        .count(count),
        .clear(clear),
        .overload(overload)
    );

    cic_decimator decimator (
        .clk(clk),
        .reset_n(reset_n),
        .y(y),
        .data(data),
        .valid(valid)
    );

endmodule


// Data-weighted averaging of the 15 feedback units. The units at VREFP in a clock are the
// run of count units that starts at the pointer, modulo 15; the pointer then steps past it.
// The select is combinational, so the coarse units follow the registered D1 at the start
// of P2 and the fine units follow the fine latches. The codes arrive about 34 ns after CLK
// and the units must switch within a few ns, so the select is not taken from count through
// an adder and comparators. Each unit is instead an AND-OR of the decoded pointer and the
// levels of the codes, and the fine levels enter only the last AND-OR.
module rotation (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [5:0]  coarse,
    input  logic [2:0]  fine,
    input  logic [3:0]  count,
    output logic [14:0] unit_select
);

    logic [3:0]  pointer;
    logic [4:0]  next;
    logic [14:0] start;
    logic [3:0]  low_level, high_level, fine_level;
    logic [8:0]  coarse_level;
    logic [14:0] whole, fine_one, fine_two, fine_three;

    // Decode the pointer
    function automatic logic [14:0] decode(input logic [3:0] value);
        logic [14:0] bits;
        for (int k = 0; k < 15; k++) bits[k] = value == 4'(k);
        return bits;
    endfunction

    assign start = decode(pointer);

    // Levels of the codes by their count of ones, so that a bubble selects as many units as
    // count. The coarse code is taken as two halves of three bits, to keep adders off the path.
    function automatic logic [3:0] levels(input logic [2:0] bits);
        return {&bits, (bits[0] & bits[1]) | (bits[0] & bits[2]) | (bits[1] & bits[2]), |bits, 1'b1};
    endfunction

    function automatic logic [8:0] combine(input logic [3:0] low, input logic [3:0] high);
        logic [8:0] level;
        level = '0;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) level[i + j] = level[i + j] | (low[i] & high[j]);
        return level;
    endfunction

    assign low_level = levels(coarse[2:0]);
    assign high_level = levels(coarse[5:3]);
    assign fine_level = levels(fine);
    assign coarse_level = combine(low_level, high_level);

    // Unit k sits at offset o = k - pointer, modulo 15, and is selected when 2 C + F > o.
    // For o = 2m that holds when C > m, or C = m and F > 0, or C = m - 1 and F = 3;
    // for o = 2m + 1 when C > m, or C = m and F > 1.
    function automatic logic [59:0] terms(input logic [14:0] first, input logic [8:0] level);
        logic [14:0] all_fine, one, two, three;
        for (int k = 0; k < 15; k++) begin
            all_fine[k] = 1'b0;
            one[k] = 1'b0;
            two[k] = 1'b0;
            three[k] = 1'b0;
            for (int o = 0; o < 15; o++) begin
                all_fine[k] = all_fine[k] | (first[(k + 15 - o) % 15] & level[o / 2 + 1]);
                if (o % 2 == 0) begin
                    one[k] = one[k] | (first[(k + 15 - o) % 15] & level[o / 2]);
                    three[k] = three[k] | (first[(k + 15 - o) % 15] & (o == 0 ? 1'b1 : level[o / 2 - 1]));
                end else begin
                    two[k] = two[k] | (first[(k + 15 - o) % 15] & level[o / 2]);
                end
            end
        end
        return {all_fine, one, two, three};
    endfunction

    // Written as functions and continuous assignments, because Icarus under ngspice's
    // d_cosim never settles an always_comb block that reads what it writes
    assign {whole, fine_one, fine_two, fine_three} = terms(start, coarse_level);

    assign unit_select = whole | (fine_one & {15{fine_level[1]}}) | (fine_two & {15{fine_level[2]}})
                         | (fine_three & {15{fine_level[3]}});

    // Step the pointer by the whole code, modulo 15
    assign next = {1'b0, pointer} + {1'b0, count};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pointer <= 4'd0;
        else pointer <= (next >= 5'd15) ? 4'(next - 5'd15) : next[3:0];
    end

endmodule


// Overload: the whole code at +15/16 or -15/16 for OVERLOAD_CLOCKS clocks in a row clears
// both integrators for CLEAR_CLOCKS clocks and raises the flag for FLAG_CLOCKS clocks.
// Inside the stable range (13/16 of full scale) the code never stays at an end that long,
// except while the loop restarts: a clear leaves V2 at zero, so the first step after it
// takes the whole input and a DC input above about 0.6 of full scale holds the code at
// an end for up to ten clocks. The detector therefore ignores the BLANK_CLOCKS clocks
// that follow a reset or a clear.
module overload_detector #(
    parameter int OVERLOAD_CLOCKS = 4,
    parameter int CLEAR_CLOCKS = 2,
    parameter int BLANK_CLOCKS = 16,
    parameter int FLAG_CLOCKS = 24
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [3:0] count,
    output logic       clear,
    output logic       overload
);

    logic       at_top, at_bottom, last_top;
    logic [2:0] run;
    logic [5:0] quiet_left;
    logic [1:0] clear_left;
    logic [4:0] flag_left;
    logic       trip;

    assign at_top = count == 4'd15;
    assign at_bottom = count == 4'd0;

    // Count the clocks in a row at the same end of the range
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run <= 3'd0;
            last_top <= 1'b0;
        end else if (trip || quiet_left != 0 || !(at_top || at_bottom)) begin
            run <= 3'd0;
        end else begin
            run <= (run != 0 && last_top == at_top) ? run + 3'd1 : 3'd1;
            last_top <= at_top;
        end
    end

    assign trip = quiet_left == 0 && (at_top || at_bottom) && last_top == at_top
                  && run == 3'(OVERLOAD_CLOCKS - 1);

    // Hold the clear, the flag and the quiet time after them
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            quiet_left <= 6'(BLANK_CLOCKS);
            clear_left <= 2'd0;
            flag_left <= 5'd0;
        end else begin
            quiet_left <= trip ? 6'(CLEAR_CLOCKS + BLANK_CLOCKS) : (quiet_left != 0 ? quiet_left - 6'd1 : 6'd0);
            clear_left <= trip ? 2'(CLEAR_CLOCKS) : (clear_left != 0 ? clear_left - 2'd1 : 2'd0);
            flag_left <= trip ? 5'(FLAG_CLOCKS) : (flag_left != 0 ? flag_left - 5'd1 : 5'd0);
        end
    end

    assign clear = clear_left != 0;
    assign overload = flag_left != 0;

endmodule


// Third-order CIC decimator by 16 with a differential delay of one. Its gain is 16^3, so
// the 5-bit code grows by 12 bits; the sums wrap and the combs undo the wrap.
module cic_decimator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [4:0]  y,
    output logic [16:0] data,
    output logic        valid
);

    logic [16:0] sum1, sum2, sum3;
    logic [16:0] last1, last2, last3;
    logic [16:0] comb1, comb2;
    logic [3:0]  phase;

    // Integrate at the clock rate
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sum1 <= 17'd0;
            sum2 <= 17'd0;
            sum3 <= 17'd0;
        end else begin
            sum1 <= sum1 + {{12{y[4]}}, y};
            sum2 <= sum2 + sum1;
            sum3 <= sum3 + sum2;
        end
    end

    // Differentiate at a sixteenth of it
    assign comb1 = sum3 - last1;
    assign comb2 = comb1 - last2;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= 4'd0;
            last1 <= 17'd0;
            last2 <= 17'd0;
            last3 <= 17'd0;
            data <= 17'd0;
            valid <= 1'b0;
        end else begin
            phase <= phase + 4'd1;
            valid <= phase == 4'd15;
            if (phase == 4'd15) begin
                last1 <= sum3;
                last2 <= comb1;
                last3 <= comb2;
                data <= comb2 - last3;
            end
        end
    end

endmodule
