// Testbench for the kontakt_sc__inv_2 model (tests/test_70_verilog.py): drives A through both
// edges and prints Y's state and the delay from each edge of A to the change of Y.
`timescale 1ns / 1ps
module inv_2_tb;
    reg A;
    wire Y;
    realtime t0;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    kontakt_sc__inv_2 dut (.Y(Y), .A(A), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
`else
    kontakt_sc__inv_2 dut (.Y(Y), .A(A));
`endif
    initial begin
        #50 $display("TIMEOUT");
        $finish;
    end
    initial begin
        A = 1'b0;
        #10 $display("STATE A=%b Y=%b", A, Y);
        A = 1'b1;
        t0 = $realtime;
        @(Y) $display("FALL %0.4f", $realtime - t0);
        #10 $display("STATE A=%b Y=%b", A, Y);
        A = 1'b0;
        t0 = $realtime;
        @(Y) $display("RISE %0.4f", $realtime - t0);
        #10 $display("STATE A=%b Y=%b", A, Y);
        $finish;
    end
endmodule
