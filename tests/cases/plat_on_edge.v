`timescale 1ns / 1ps

// a wrong insh_plat_1 that stores on the rising edge of P, for the latch bench to reject
module insh_plat_1 (
    input  wire D,
    input  wire P,
    output reg  Q
);

    always @(posedge P)
        Q <= D;

endmodule
