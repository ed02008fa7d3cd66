/* A cell that no Liberty defines */

module unknown_cell(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire sleep;
  sg13g2_dlhq_1 _0_ (
    .D(en),
    .GATE(clk),
    .Q(sleep)
  );
  sg13g2_nand2_7 _1_ (
    .A(en),
    .B(d),
    .Y(q)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .SLEEP(sleep)
  );
endmodule
