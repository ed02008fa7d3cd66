/* Passing block: SLEEP from a latch open while CLK is high and a rising-edge flip-flop */

(* top =  1  *)
module passing(clk, en, wake, d, q);
  input clk;
  wire clk;
  input en;
  wire en;
  input wake;
  wire wake;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _00_;
  wire _01_;
  wire _02_;
  wire clk_n;
  wire clk_again;
  wire gate;
  wire held;
  wire held_n;
  wire launched;
  wire [1:0] sleep;
  wire \u_ctl.state ;
  sg13g2_buf_1 _10_ (
    .A(clk),
    .X(gate)
  );
  sg13g2_nor2b_1 _11_ (
    .A(wake),
    .B_N(en),
    .Y(_00_)
  );
  (* src = "passing.v:12.3-12.40" *)
  sg13g2_dlhq_1 _12_ (
    .D(_00_),
    .GATE(gate),
    .Q(held)
  );
  sg13g2_inv_1 _13_ (
    .A(clk),
    .Y(clk_n)
  );
  sg13g2_inv_2 _14_ (
    .A(clk_n),
    .Y(clk_again)
  );
  sg13g2_dfrbpq_1 _15_ (
    .CLK(clk_again),
    .D(en),
    .Q(\u_ctl.state ),
    .RESET_B(_02_)
  );
  sg13g2_tiehi _16_ (
    .L_HI(_02_)
  );
  sg13g2_inv_1 _17_ (
    .A(held),
    .Y(sleep[0])
  );
  sg13g2_and2_1 _18_ (
    .A(held),
    .B(launched),
    .X(_01_)
  );
  sg13g2_or2_1 _19_ (
    .A(_01_),
    .B(sleep[0]),
    .X(sleep[1])
  );
  (* module_not_derived = 32'b00000000000000000000000000000001 *)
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
  assign launched = \u_ctl.state ;
endmodule
