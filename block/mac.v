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

    // operand registers
    reg [7:0] a_q;
    reg [7:0] b_q;
    reg       clear_q;

    always @(posedge clk) begin
        a_q     <= a;
        b_q     <= b;
        clear_q <= clear;
    end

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
