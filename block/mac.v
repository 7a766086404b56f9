// One stage of an 8x8 multiply-accumulate pipeline. The operand, product and
// accumulator registers are kept apart so that the pulsed latches and Razor
// cells can replace them one group at a time.
module mac (
    input  wire        clk,
    input  wire        clear,
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output wire [19:0] acc
);

    // operand registers: in the insh variant a byte of pulsed latches on each generator, instantiated by
    // name because the platform maps every inferred latch to sky130_fd_sc_hd__dlxtp_1
    wire [7:0] a_q;
    wire [7:0] b_q;
    reg        clear_q;

`ifdef INSH
    wire pulse_a;
    wire pulse_b;

    insh_pgen_1 pgen_a (.CLK(clk), .P(pulse_a));
    insh_pgen_1 pgen_b (.CLK(clk), .P(pulse_b));

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : operand
            insh_plat_1 latch_a (.D(a[bit_index]), .P(pulse_a), .Q(a_q[bit_index]));
            insh_plat_1 latch_b (.D(b[bit_index]), .P(pulse_b), .Q(b_q[bit_index]));
        end
    endgenerate
`else
    reg [7:0] a_r;
    reg [7:0] b_r;

    always @(posedge clk) begin
        a_r <= a;
        b_r <= b;
    end

    assign a_q = a_r;
    assign b_q = b_r;
`endif

    always @(posedge clk)
        clear_q <= clear;

    // product register
    reg [15:0] product_q;
    reg        clear_p;

    always @(posedge clk) begin
        product_q <= a_q * b_q;
        clear_p   <= clear_q;
    end

    // accumulator
    reg [19:0] acc_q;

    always @(posedge clk) begin
        if (clear_p)
            acc_q <= {4'b0, product_q};
        else
            acc_q <= acc_q + {4'b0, product_q};
    end

    assign acc = acc_q;

endmodule
