/* Gated register whose bit2 takes its SLEEP through a delay line, so that it falls after CLK falls */

module gated_register(CLK, EN, D, Q);
  input CLK;
  input EN;
  input [3:0] D;
  output [3:0] Q;
  wire enable_early;
  wire enable;
  wire sleep_next;
  wire sleep;
  wire sleep_late_1;
  wire sleep_late_2;
  wire sleep_late_3;
  wire sleep_late;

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

  // SLEEP latch, transparent while CLK is high
  sg13g2_dlhq_1 sleep_latch (
    .D(sleep_next),
    .GATE(CLK),
    .Q(sleep)
  );

  // Delay line to the SLEEP of bit2
  sg13g2_dlygate4sd3_1 sleep_delay_1 (
    .A(sleep),
    .X(sleep_late_1)
  );
  sg13g2_dlygate4sd3_1 sleep_delay_2 (
    .A(sleep_late_1),
    .X(sleep_late_2)
  );
  sg13g2_dlygate4sd3_1 sleep_delay_3 (
    .A(sleep_late_2),
    .X(sleep_late_3)
  );
  sg13g2_dlygate4sd3_1 sleep_delay_4 (
    .A(sleep_late_3),
    .X(sleep_late)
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
    .SLEEP(sleep_late),
    .Q(Q[2])
  );
  ANQ_GDFF_1 bit3 (
    .CLK(CLK),
    .D(D[3]),
    .SLEEP(sleep),
    .Q(Q[3])
  );
endmodule
