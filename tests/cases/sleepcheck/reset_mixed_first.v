/* SLEEP from a rising-edge flip-flop cleared through a gate from a latch and a primary input, the latch on the first input */

module reset_mixed_first(clk, rst_in, rst_n, en, d, q);
  input clk;
  wire clk;
  input rst_in;
  wire rst_in;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire held;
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
    .Q(held)
  );
  sg13g2_and2_1 _3_ (
    .A(held),
    .B(rst_n),
    .X(_0_)
  );
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP(sleep)
  );
endmodule
