// ANQ_GDFF_1 model, written by python3 -m anquo.verilog from anquo_tt_1p20V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ANQ_GDFF_1 (CLK, D, SLEEP, Q);
  input CLK, D, SLEEP;
  output Q;
  reg IQ;

  // D is captured when CLK | SLEEP falls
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

  // A fall from or to X may capture or not, so Q keeps its value only where D equals it.
  always @(negedge gck)
    if (gck_before === 1'b1 && gck === 1'b0)
      IQ <= D;
    else if (D !== IQ)
      IQ <= 1'bx;
  buf (Q, IQ);

  // Report SLEEP changing while CLK is low, which moves the capture to the SLEEP edge.
  // The simulators here ignore specify timing checks, so this is procedural, and it
  // leaves Q alone since such a capture is legal by the function.
  always @(SLEEP)
    if (CLK === 1'b0 && $time > 0)
      $display("ANQ_GDFF_1 %m: SLEEP changed to %b while CLK is low at %t", SLEEP, $time);

  specify
    (negedge CLK => (Q +: D)) = (0.3115, 0.2719);
    (negedge SLEEP => (Q +: D)) = (0.3009, 0.2614);
    $setup(D, negedge CLK, 0.3986);
    $hold(negedge CLK, D, 0.1425);
    $setuphold(negedge CLK, posedge SLEEP, -0.3041, 0.6001);
    $hold(posedge CLK, negedge SLEEP, -0.2398);
  endspecify
endmodule
`endcelldefine
