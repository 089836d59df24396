// An inverter driving two cell inputs and an output port, with a flop on the clock.
module nets_fanout (clk, a, b, c, inverted, y, z, q);
  input clk;
  input a;
  input b;
  input c;
  output inverted;
  output y;
  output z;
  output q;

  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(inverted)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(inverted),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hd__nor2_1 _3_ (
    .A(inverted),
    .B(c),
    .Y(z)
  );
  sky130_fd_sc_hd__dfxtp_1 _4_ (
    .CLK(clk),
    .D(b),
    .Q(q)
  );
endmodule
