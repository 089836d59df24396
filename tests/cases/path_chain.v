module chain (clk, rst_n, d, a, b, q, q2);
  input clk;
  input rst_n;
  input d;
  input a;
  input b;
  output q;
  output q2;
  wire q0;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__dfrtp_1 ff0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q0));
  sky130_fd_sc_hd__inv_2 u1 (.A(q0), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1), .A2(a), .B1(b), .Y(n2));
  sky130_fd_sc_hd__dfrtp_1 ff1 (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(q));
  sky130_fd_sc_hd__dfrtp_1 ff2 (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q2));
endmodule
