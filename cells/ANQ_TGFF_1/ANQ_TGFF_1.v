// ANQ_TGFF_1 model, written by python3 -m anquo.verilog from anquo_tt_1p20V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ANQ_TGFF_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg IQ;

  // D is captured when CLK falls
  wire gck = CLK;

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

  specify
    (negedge CLK => (Q +: D)) = (0.3039, 0.2360);
    $setup(D, negedge CLK, 0.3149);
    $hold(negedge CLK, D, 0.1087);
  endspecify
endmodule
`endcelldefine
