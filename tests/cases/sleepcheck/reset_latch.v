/* SLEEP from a rising-edge flip-flop cleared from a latch open while CLK is high */

module reset_latch(clk, rst_in, en, d, q);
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
  wire sleep;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(en),
    .Q(sleep),
    .RESET_B(_0_)
  );
  sg13g2_dlhq_1 _2_ (
    .D(rst_in),
    .GATE(clk),
    .Q(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
