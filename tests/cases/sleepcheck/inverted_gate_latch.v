/* SLEEP from a latch whose GATE is the inverted clock, open while CLK is low */

module inverted_gate_latch(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire clk_n;
  wire sleep;
  sg13g2_inv_1 _0_ (
    .A(clk),
    .Y(clk_n)
  );
  sg13g2_dlhq_1 _1_ (
    .D(en),
    .GATE(clk_n),
    .Q(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
