/* SLEEP from a rising-edge flip-flop on the inverted clock */

module inverted_clock_ff(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire clk_n;
  wire sleep;
  sg13g2_inv_1 _1_ (
    .A(clk),
    .Y(clk_n)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk_n),
    .D(en),
    .Q(sleep),
    .RESET_B(_0_)
  );
  sg13g2_tiehi _3_ (
    .L_HI(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
