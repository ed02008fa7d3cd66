/* SLEEP from a rising-edge flip-flop cleared from a flip-flop on the inverted clock */

module reset_falling(clk, rst_in, en, d, q);
  input clk;
  wire clk;
  input rst_in;
  wire rst_in;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  wire clk_n;
  wire sleep;
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(en),
    .Q(sleep),
    .RESET_B(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(clk),
    .Y(clk_n)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk_n),
    .D(rst_in),
    .Q(_0_),
    .RESET_B(_1_)
  );
  sg13g2_tiehi _5_ (
    .L_HI(_1_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
