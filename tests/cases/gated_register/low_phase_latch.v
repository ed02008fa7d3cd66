/* Gated register whose SLEEP latch is transparent while CLK is low */

module gated_register(CLK, EN, D, Q);
  input CLK;
  input EN;
  input [3:0] D;
  output [3:0] Q;
  wire enable_early;
  wire enable;
  wire sleep_next;
  wire sleep;
  wire clock_low;

  // Delay the enable, so that the frequency search of anquo.timing ends inside its bracket
  sg13g2_dlygate4sd3_1 enable_delay (
    .A(EN),
    .X(enable_early)
  );
  sg13g2_dlygate4sd3_1 enable_delay_again (
    .A(enable_early),
    .X(enable)
  );
  sg13g2_inv_1 enable_inverter (
    .A(enable),
    .Y(sleep_next)
  );

  // SLEEP latch, transparent while CLK is low
  sg13g2_inv_1 clock_inverter (
    .A(CLK),
    .Y(clock_low)
  );
  sg13g2_dlhq_1 sleep_latch (
    .D(sleep_next),
    .GATE(clock_low),
    .Q(sleep)
  );

  ANQ_GDFF_1 bit0 (
    .CLK(CLK),
    .D(D[0]),
    .SLEEP(sleep),
    .Q(Q[0])
  );
  ANQ_GDFF_1 bit1 (
    .CLK(CLK),
    .D(D[1]),
    .SLEEP(sleep),
    .Q(Q[1])
  );
  ANQ_GDFF_1 bit2 (
    .CLK(CLK),
    .D(D[2]),
    .SLEEP(sleep),
    .Q(Q[2])
  );
  ANQ_GDFF_1 bit3 (
    .CLK(CLK),
    .D(D[3]),
    .SLEEP(sleep),
    .Q(Q[3])
  );
endmodule
