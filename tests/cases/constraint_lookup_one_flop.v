// One flop, so that OpenSTA's setup and hold checks at ff/D read the library's tables and nothing else.
module one_flop (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sky130_fd_sc_hd__dfrtp_1 ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
