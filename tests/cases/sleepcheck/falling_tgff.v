/* SLEEP from ANQ_TGFF_1, which launches on the falling edge of CLK */

module falling_tgff(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire sleep;
  ANQ_TGFF_1 _0_ (
    .CLK(clk),
    .D(en),
    .Q(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
