/* SLEEP from a latch open while a second clock is high */

module other_clock(clk, clk2, en, d, q);
  input clk;
  wire clk;
  input clk2;
  wire clk2;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire sleep;
  sg13g2_dlhq_1 _0_ (
    .D(en),
    .GATE(clk2),
    .Q(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
