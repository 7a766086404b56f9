`timescale 1ns / 1ps

// a wrong insh_pgen_1 whose P follows CLK, so that P is high while CLK is held high
module insh_pgen_1 (
    input  wire CLK,
    output wire P
);

    assign P = CLK;

endmodule
