// kontakt_ring: a 10-stage Johnson counter (twisted ring) of kit flip-flops with
// kontakt_sc__inv_2 between the stages: two per link, three on the closing link (odd
// inversion closes the twisted ring), 21 in all. Structural netlist for ORFS SYNTH_NETLIST_FILES.
module kontakt_ring (clk, rst_n, q);
  input clk;
  input rst_n;
  output [9:0] q;

  wire n0_0;
  wire n1_0;
  wire n2_0;
  wire n3_0;
  wire n4_0;
  wire n5_0;
  wire n6_0;
  wire n7_0;
  wire n8_0;
  wire n9_0;
  wire n9_1;
  wire d0;
  wire d1;
  wire d2;
  wire d3;
  wire d4;
  wire d5;
  wire d6;
  wire d7;
  wire d8;
  wire d9;

  kontakt_sc__inv_2 inv_0 (.A(q[0]), .Y(n0_0));
  kontakt_sc__inv_2 inv_1 (.A(n0_0), .Y(d1));
  kontakt_sc__inv_2 inv_2 (.A(q[1]), .Y(n1_0));
  kontakt_sc__inv_2 inv_3 (.A(n1_0), .Y(d2));
  kontakt_sc__inv_2 inv_4 (.A(q[2]), .Y(n2_0));
  kontakt_sc__inv_2 inv_5 (.A(n2_0), .Y(d3));
  kontakt_sc__inv_2 inv_6 (.A(q[3]), .Y(n3_0));
  kontakt_sc__inv_2 inv_7 (.A(n3_0), .Y(d4));
  kontakt_sc__inv_2 inv_8 (.A(q[4]), .Y(n4_0));
  kontakt_sc__inv_2 inv_9 (.A(n4_0), .Y(d5));
  kontakt_sc__inv_2 inv_10 (.A(q[5]), .Y(n5_0));
  kontakt_sc__inv_2 inv_11 (.A(n5_0), .Y(d6));
  kontakt_sc__inv_2 inv_12 (.A(q[6]), .Y(n6_0));
  kontakt_sc__inv_2 inv_13 (.A(n6_0), .Y(d7));
  kontakt_sc__inv_2 inv_14 (.A(q[7]), .Y(n7_0));
  kontakt_sc__inv_2 inv_15 (.A(n7_0), .Y(d8));
  kontakt_sc__inv_2 inv_16 (.A(q[8]), .Y(n8_0));
  kontakt_sc__inv_2 inv_17 (.A(n8_0), .Y(d9));
  kontakt_sc__inv_2 inv_18 (.A(q[9]), .Y(n9_0));
  kontakt_sc__inv_2 inv_19 (.A(n9_0), .Y(n9_1));
  kontakt_sc__inv_2 inv_20 (.A(n9_1), .Y(d0));
  sky130_fd_sc_hd__dfrtp_1 ff_0 (.CLK(clk), .D(d0), .RESET_B(rst_n), .Q(q[0]));
  sky130_fd_sc_hd__dfrtp_1 ff_1 (.CLK(clk), .D(d1), .RESET_B(rst_n), .Q(q[1]));
  sky130_fd_sc_hd__dfrtp_1 ff_2 (.CLK(clk), .D(d2), .RESET_B(rst_n), .Q(q[2]));
  sky130_fd_sc_hd__dfrtp_1 ff_3 (.CLK(clk), .D(d3), .RESET_B(rst_n), .Q(q[3]));
  sky130_fd_sc_hd__dfrtp_1 ff_4 (.CLK(clk), .D(d4), .RESET_B(rst_n), .Q(q[4]));
  sky130_fd_sc_hd__dfrtp_1 ff_5 (.CLK(clk), .D(d5), .RESET_B(rst_n), .Q(q[5]));
  sky130_fd_sc_hd__dfrtp_1 ff_6 (.CLK(clk), .D(d6), .RESET_B(rst_n), .Q(q[6]));
  sky130_fd_sc_hd__dfrtp_1 ff_7 (.CLK(clk), .D(d7), .RESET_B(rst_n), .Q(q[7]));
  sky130_fd_sc_hd__dfrtp_1 ff_8 (.CLK(clk), .D(d8), .RESET_B(rst_n), .Q(q[8]));
  sky130_fd_sc_hd__dfrtp_1 ff_9 (.CLK(clk), .D(d9), .RESET_B(rst_n), .Q(q[9]));
endmodule
