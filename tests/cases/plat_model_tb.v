`timescale 1ns / 1ps

module plat_model_tb;

    reg D = 1'b0;
    reg P = 1'b0;
    wire Q;
    integer errors = 0;
    integer checks = 0;

`ifdef USE_POWER_PINS
    insh_plat_1 dut (.D(D), .P(P), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Q(Q));
`else
    insh_plat_1 dut (.D(D), .P(P), .Q(Q));
`endif

    task check_q(input level);
        begin
            checks = checks + 1;
            if (Q !== level) begin
                errors = errors + 1;
                $display("at %0t ps Q = %b, expected %b", $time, Q, level);
            end
        end
    endtask

    // D moves while P is high, so Q must follow it then, and hold the last level once P falls
    task write(input level);
        begin
            D = ~level;
            #2 P = 1'b1;
            #1 check_q(~level);
            D = level;
            #1 check_q(level);
            P = 1'b0;
            #1 check_q(level);
            D = ~level;
            #4 check_q(level);
        end
    endtask

    initial begin
        write(1'b1);
        write(1'b0);
        write(1'b0);
        write(1'b1);
        write(1'b1);
        write(1'b0);
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
