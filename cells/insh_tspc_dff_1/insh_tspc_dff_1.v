// insh_tspc_dff_1 positive-edge D flip-flop, functional model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module insh_tspc_dff_1 (
    input  wire D,
    input  wire CLK,
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    output wire Q
);

    reg IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

endmodule
`endcelldefine

`default_nettype wire
