// ovadsm logic reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 62.5;
    localparam int OUTPUT_BITS = 15 + 1 + 5 + 1 + 17 + 1;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic [5:0]  coarse = 6'b000111;
    logic [2:0]  fine = 3'b001;
    logic [14:0] unit_select;
    logic        clear;
    logic [4:0]  y;
    logic        overload;
    logic [16:0] data;
    logic        valid;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int seed = 7;
    int samples;

    ovadsm_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    assign outputs = {unit_select, clear, y, overload, data, valid};

    // Collect every output bit that has been x or z at a sample
    task automatic sample(input string when);
        logic [OUTPUT_BITS-1:0] now;
        for (int i = 0; i < OUTPUT_BITS; i++) now[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
        if (now != 0) $display("unknown output bits %b %s", now, when);
        unknown |= now;
        samples++;
    endtask

    initial begin
        // Assert the reset between edges with the codes driven
        #5 reset_n = 1'b0;
        #5 sample("in reset, before the first edge");
        @(posedge clk);
        #1 sample("in reset, after the first edge");
        @(posedge clk);
        #20 reset_n = 1'b1;
        #1 sample("after the release");

        // Random thermometer codes for 40 clocks, across two decimated words
        for (int n = 0; n < 40; n++) begin
            @(posedge clk);
            #1 sample($sformatf("%0d clocks after the release", n + 1));
            #33;
            coarse = 6'((1 << ($unsigned($random(seed)) % 7)) - 1);
            fine = 3'((1 << ($unsigned($random(seed)) % 4)) - 1);
            #2 sample($sformatf("after the codes of clock %0d", n + 1));
        end

        $display("%0d samples of the outputs", samples);
        $display("reset_unknowns = %0d", samples > 0 ? $countones(unknown) : OUTPUT_BITS);
        $finish;
    end

endmodule
