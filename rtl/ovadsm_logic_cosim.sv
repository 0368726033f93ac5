// ovadsm logic for ngspice co-simulation

`timescale 1ns / 1ps

// Carry the ports as one input and one output vector; d_cosim adds the delay. The
// output vector stays within 32 bits, because vlnggen's shim passes no higher bit
// (units 7 to 14 never rose with 40), so the decimated word is left out.
module ovadsm_logic_cosim (
    input  logic [10:0] pins_in,
    output logic [22:0] pins_out
);

    logic [14:0] unit_select;
    logic        clear, overload, valid;
    logic [4:0]  y;
    logic [16:0] data;

    ovadsm_logic logic_block (
        .clk(pins_in[10]),
        .reset_n(pins_in[9]),
        .coarse(pins_in[8:3]),
        .fine(pins_in[2:0]),
        .unit_select(unit_select),
        .clear(clear),
        .y(y),
        .overload(overload),
        .data(data),
        .valid(valid)
    );

    assign pins_out = {unit_select, clear, overload, valid, y};

endmodule
