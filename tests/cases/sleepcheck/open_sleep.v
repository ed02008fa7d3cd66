/* A gated flip-flop with its SLEEP left unconnected */

module open_sleep(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  ANQ_GDFF_1 g0 (
    .CLK(clk),
    .D(d),
    .Q(q),
    .SLEEP()
  );
endmodule
