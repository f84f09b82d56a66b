module vieko_ctrl(clk, ring, d, q);
  input clk;
  input ring;
  input d;
  output q;
  wire clk_a;
  wire ring_n;
  sg13g2_lgcp_1 \gate_a.gate  (
    .CLK(clk),
    .GATE(d),
    .GCLK(clk_a)
  );
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk_a),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk_a),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
  sg13g2_inv_1 _4_ (
    .A(ring),
    .Y(ring_n)
  );
  sg13g2_dfrbpq_1 _5_ (
    .CLK(ring_n),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(ring),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
endmodule
