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
// of P2 and the fine units follow the fine latches, one gate behind.
module rotation (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [3:0]  count,
    output logic [14:0] unit_select
);

    logic [3:0] pointer;
    logic [4:0] next;

    for (genvar k = 0; k < 15; k++) begin : select
        logic [4:0] offset;
        assign offset = (k >= pointer) ? 5'(k - pointer) : 5'(k + 15 - pointer);
        assign unit_select[k] = offset < {1'b0, count};
    end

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
