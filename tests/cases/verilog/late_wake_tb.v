// Late wake of ANQ_GDFF_1 at 400 MHz
`timescale 1ns/1ps
module late_wake_tb;
  reg clk = 1'b1;
  reg d = 1'b0;
  reg sleep = 1'b0;
  wire q;

  ANQ_GDFF_1 dut (.CLK(clk), .D(d), .SLEEP(sleep), .Q(q));

  always #1.25 clk = ~clk;

  initial begin
    // Store a 0, go to sleep while CLK is high, then wake 0.2 ns after a CLK fall with D
    // risen 0.1 ns after that fall
    #1.30 if (q !== 1'b0) begin $display("FAIL: Q is %b after storing 0", q); $finish; end
    #1.30 sleep = 1'b1;
    #1.25 d = 1'b1;
    #0.10 sleep = 1'b0;
    #0.55 if (q === 1'b1) $display("PASS: the late wake stored the new D");
    else $display("FAIL: Q is %b after the late wake", q);
    $finish;
  end
endmodule
