/* SLEEP from two rising-edge flip-flops that clear each other, the first also from a primary input */

module reset_loop(clk, rst_n, en, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] en;
  wire [1:0] en;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire [1:0] sleep;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(en[0]),
    .Q(sleep[0]),
    .RESET_B(_0_)
  );
  sg13g2_and2_1 _2_ (
    .A(sleep[1]),
    .B(rst_n),
    .X(_0_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(en[1]),
    .Q(sleep[1]),
    .RESET_B(sleep[0])
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .SLEEP(sleep[0])
  );
  ANQ_GDFF_1 g1 (
    .CLK(clk),
    .D(d[1]),
    .Q(q[1]),
    .SLEEP(sleep[1])
  );
endmodule
