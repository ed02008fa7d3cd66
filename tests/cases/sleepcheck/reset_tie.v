/* SLEEP from a rising-edge flip-flop whose clear is tied off by a tie cell */

module reset_tie(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire sleep;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(en),
    .Q(sleep),
    .RESET_B(_0_)
  );
  sg13g2_tiehi _2_ (
    .L_HI(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
