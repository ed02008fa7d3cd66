// ANQ_GDFF2_1 model, written by python3 -m anquo.verilog from anquo_tt_1p20V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ANQ_GDFF2_1 (CLK, D0, D1, SLEEP, Q0, Q1);
  input CLK, D0, D1, SLEEP;
  output Q0, Q1;
  reg IQ0, IQ1;

  // Every bit captures its D when CLK | SLEEP falls
  wire gck = CLK | SLEEP;

  // Keep the level of gck before each change. The nonblocking update lets every capture woken
  // by the change still read the old level, and the initial sample covers inputs set in their
  // declarations, which Icarus Verilog -g2012 applies before any process waits. Yosys defines
  // SYNTHESIS and cannot take an initial value from a net, so it skips the sample.
  reg gck_before;
`ifndef SYNTHESIS
  initial gck_before = gck;
`endif
  always @(gck)
    gck_before <= gck;

  // A fall from or to X may capture or not, so each Q keeps its value only where its D equals it.
  always @(negedge gck)
    if (gck_before === 1'b1 && gck === 1'b0)
      IQ0 <= D0;
    else if (D0 !== IQ0)
      IQ0 <= 1'bx;
  buf (Q0, IQ0);

  always @(negedge gck)
    if (gck_before === 1'b1 && gck === 1'b0)
      IQ1 <= D1;
    else if (D1 !== IQ1)
      IQ1 <= 1'bx;
  buf (Q1, IQ1);

  // Report SLEEP changing while CLK is low, which moves the capture to the SLEEP edge.
  // The simulators here ignore specify timing checks, so this is procedural, and it
  // leaves Q alone since such a capture is legal by the function.
  always @(SLEEP)
    if (CLK === 1'b0 && $time > 0)
      $display("ANQ_GDFF2_1 %m: SLEEP changed to %b while CLK is low at %t", SLEEP, $time);

  specify
    (negedge CLK => (Q0 +: D0)) = (0.3501, 0.3044);
    (negedge SLEEP => (Q0 +: D0)) = (0.3370, 0.2915);
    $setup(D0, negedge CLK, 0.3016);
    $hold(negedge CLK, D0, 0.1539);
    (negedge CLK => (Q1 +: D1)) = (0.3397, 0.2871);
    (negedge SLEEP => (Q1 +: D1)) = (0.3265, 0.2744);
    $setup(D1, negedge CLK, 0.2955);
    $hold(negedge CLK, D1, 0.1517);
    $setuphold(negedge CLK, posedge SLEEP, -0.3235, 0.6239);
    $hold(posedge CLK, negedge SLEEP, -0.2549);
  endspecify
endmodule
`endcelldefine
