// latch transparent while CLK is high, with the name and ports of insh_tspc_dff_1, which the model bench must reject

module insh_tspc_dff_1 (
    input  wire D,
    input  wire CLK,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output reg  Q
);

    always @*
        if (CLK)
            Q = D;

endmodule
