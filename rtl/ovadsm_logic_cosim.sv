// ovadsm logic for ngspice co-simulation

`timescale 1ns / 1ps

// Carry the ports as one input and one output vector, and add the delay of the
// select path (a comparison and a mux, about three gates of the kit's slow corner)
module ovadsm_logic_cosim (
    input  logic [10:0] pins_in,
    output logic [39:0] pins_out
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

    assign #0.6 pins_out[39:25] = unit_select;
    assign pins_out[24:0] = {clear, overload, valid, y, data};

endmodule
