module cruvia_seq(clk, rstn, q);
  input clk;
  input rstn;
  output [1:0] q;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(q[0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rstn)
  );
  sg13g2_dfrbp_1 \q_reg[1] (
    .CLK(clk),
    .D(q[0]),
    .Q(q[1]),
    .Q_N(),
    .RESET_B(rstn)
  );
  sg13g2_dlygate4sd1_1 _3_ (
    .A(q[1]),
    .X()
  );
endmodule
