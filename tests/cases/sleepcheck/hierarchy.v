/* Passing block of two modules: the gated flip-flop below, its SLEEP through a port from a latch above */

module bit_cell(clock, data, sleep, out);
  input clock;
  wire clock;
  input data;
  wire data;
  input sleep;
  wire sleep;
  output out;
  wire out;
  ANQ_GDFF_1 g (
    .CLK(clock),
    .D(data),
    .Q(out),
    .SLEEP(sleep)
  );
endmodule

module hierarchy(clk, en, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire held;
  sg13g2_dlhq_1 _0_ (
    .D(en),
    .GATE(clk),
    .Q(held)
  );
  bit_cell \bits[0].u  (
    .clock(clk),
    .data(d[0]),
    .out(q[0]),
    .sleep(held)
  );
  bit_cell \bits[1].u  (
    .clock(clk),
    .data(d[1]),
    .out(q[1]),
    .sleep(1'h0)
  );
endmodule
