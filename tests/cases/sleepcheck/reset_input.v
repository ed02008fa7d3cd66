/* SLEEP from a rising-edge flip-flop cleared from a primary input */

module reset_input(clk, rst_n, en, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire sleep;
  sg13g2_dfrbpq_1 _0_ (
    .CLK(clk),
    .D(en),
    .Q(sleep),
    .RESET_B(rst_n)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
