`timescale 1ns / 1ps

`ifndef RISE_PS
`define RISE_PS 0
`endif
`ifndef WIDTH_PS
`define WIDTH_PS 260
`endif

module pgen_model_tb;

    reg CLK = 1'b0;
    wire P;
    integer errors = 0;
    integer checks = 0;
    integer pulses = 0;
    realtime edge_at = 0.0;
    realtime rose_at = 0.0;

`ifdef USE_POWER_PINS
    insh_pgen_1 dut (.CLK(CLK), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .P(P));
`else
    insh_pgen_1 dut (.CLK(CLK), .P(P));
`endif

    // delays are rounded to the 1 ps precision
    task check_time(input realtime found, input integer expected_ps);
        begin
            checks = checks + 1;
            if (found * 1000.0 - expected_ps > 1.5 || expected_ps - found * 1000.0 > 1.5) begin
                errors = errors + 1;
                $display("at %0t ps a time of %0.1f ps, expected %0d ps", $time, found * 1000.0, expected_ps);
            end
        end
    endtask

    always @(posedge P) begin
        rose_at = $realtime;
        pulses = pulses + 1;
        check_time(rose_at - edge_at, `RISE_PS);
    end

    always @(negedge P)
        if (pulses > 0)
            check_time($realtime - rose_at, `WIDTH_PS);

    task held(input level, input integer steps);
        integer step;
        begin
            CLK = level;
            for (step = 0; step < steps; step = step + 1) begin
                #1;
                checks = checks + 1;
                if (P !== 1'b0) begin
                    errors = errors + 1;
                    $display("at %0t ps P = %b with CLK held at %b", $time, P, CLK);
                end
            end
        end
    endtask

    task cycle;
        begin
            edge_at = $realtime;
            held(1'b1, 5);
            held(1'b0, 5);
        end
    endtask

    initial begin
        held(1'b0, 5);
        cycle;
        cycle;
        cycle;
        checks = checks + 1;
        if (pulses != 3) begin
            errors = errors + 1;
            $display("%0d pulses, expected 3", pulses);
        end
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
