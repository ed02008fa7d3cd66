/* SLEEP from a combinational loop fed by a latch open while CLK is high */

module loop(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire held;
  wire ring;
  wire sleep;
  sg13g2_dlhq_1 _0_ (
    .D(en),
    .GATE(clk),
    .Q(held)
  );
  sg13g2_nand2_1 _1_ (
    .A(held),
    .B(sleep),
    .Y(ring)
  );
  sg13g2_inv_1 _2_ (
    .A(ring),
    .Y(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
