/* SLEEP tied low by a tie cell and by a literal */

module tie(clk, d, q);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  sg13g2_tielo _1_ (
    .L_LO(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .SLEEP(_0_)
  );
  ANQ_GDFF_1 g1 (
    .CLK(clk),
    .D(d[1]),
    .Q(q[1]),
    .SLEEP(1'b0)
  );
endmodule
