/* SLEEP from a rising-edge flip-flop cleared through an inverter from its own output */

module reset_self(clk, en, d, q);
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
  sg13g2_inv_1 _2_ (
    .A(sleep),
    .Y(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
