module path_flow_generic (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire launched;
  wire inverted;
  sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(launched));
  \$_NOT_ invert (.A(launched), .Y(inverted));
  sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(inverted), .RESET_B(rst_n), .Q(q));
endmodule
