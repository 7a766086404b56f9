`timescale 1ns / 1ps

module tspc_dff_model_tb;

    reg D = 1'b0;
    reg CLK = 1'b0;
    wire Q;
    integer errors = 0;
    integer checks = 0;

`ifdef USE_POWER_PINS
    insh_tspc_dff_1 dut (.D(D), .CLK(CLK), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Q(Q));
`else
    insh_tspc_dff_1 dut (.D(D), .CLK(CLK), .Q(Q));
`endif

    task check_q(input level);
        begin
            checks = checks + 1;
            if (Q !== level) begin
                errors = errors + 1;
                $display("at %0t ns Q = %b, expected %b", $time, Q, level);
            end
        end
    endtask

    // D is set in the low phase and inverted while CLK is high, and Q is checked in both phases
    task cycle(input level);
        begin
            D = level;
            #5 CLK = 1'b1;
            #1 check_q(level);
            D = ~level;
            #4 check_q(level);
            CLK = 1'b0;
            #1 check_q(level);
            #4 check_q(level);
        end
    endtask

    initial begin
        cycle(1'b1);
        cycle(1'b1);
        cycle(1'b0);
        cycle(1'b0);
        cycle(1'b1);
        cycle(1'b0);
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
