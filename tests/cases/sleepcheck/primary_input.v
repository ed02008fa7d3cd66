/* SLEEP from a primary input through a buffer */

module primary_input(clk, sleep_in, d, q);
  input clk;
  wire clk;
  input sleep_in;
  wire sleep_in;
  input d;
  wire d;
  output q;
  wire q;
  wire sleep;
  sg13g2_buf_1 _0_ (
    .A(sleep_in),
    .X(sleep)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
