// ANQ_TGFF_1 model, written by python3 -m anquo.verilog from anquo_tt_1p20V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ANQ_TGFF_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg IQ;

  // D is captured when CLK falls
  wire gck = CLK;
  always @(negedge gck)
    IQ <= D;
  buf (Q, IQ);

  specify
    (negedge CLK => (Q +: D)) = (0.3039, 0.2360);
    $setup(D, negedge CLK, 0.3149);
    $hold(negedge CLK, D, 0.1087);
  endspecify
endmodule
`endcelldefine
