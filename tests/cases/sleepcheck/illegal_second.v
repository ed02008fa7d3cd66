/* SLEEP through two levels from a latch and a falling-edge flip-flop, the flip-flop on the second input */

module illegal_second(clk, en, wake, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input wake;
  wire wake;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire falling;
  wire held;
  wire sleep;
  sg13g2_dlhq_1 _1_ (
    .D(en),
    .GATE(clk),
    .Q(held)
  );
  ANQ_TGFF_1 _2_ (
    .CLK(clk),
    .D(wake),
    .Q(falling)
  );
  sg13g2_nand2_1 _3_ (
    .A(held),
    .B(falling),
    .Y(_0_)
  );
  sg13g2_inv_1 _4_ (
    .A(_0_),
    .Y(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
