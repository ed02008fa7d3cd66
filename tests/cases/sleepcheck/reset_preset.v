/* SLEEP from a rising-edge flip-flop whose clear is tied off and whose preset comes from a primary input */

module reset_preset(clk, set_n, en, d, q);
  input clk;
  wire clk;
  input set_n;
  wire set_n;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  wire sleep;
  sg13g2_sdfbbp_1 _2_ (
    .CLK(clk),
    .D(en),
    .Q(sleep),
    .RESET_B(_0_),
    .SCD(_1_),
    .SCE(_1_),
    .SET_B(set_n)
  );
  sg13g2_tiehi _3_ (
    .L_HI(_0_)
  );
  sg13g2_tielo _4_ (
    .L_LO(_1_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
