// ANQ_TGFF_1 with X on CLK at a possible capture
`timescale 1ns/1ps
module tgff_x_tb;
  reg clk = 1'b1;
  reg d = 1'b0;
  reg q_before;
  wire q;

  ANQ_TGFF_1 dut (.CLK(clk), .D(d), .Q(q));

  // Store a level with a clean CLK fall, and end with CLK high
  task automatic store(input level);
    begin
      clk = 1'b1;
      #1 d = level;
      #1 clk = 1'b0;
      #1 clk = 1'b1;
      #1;
    end
  endtask

  // Judge Q after the edge against Q just q_before it
  task automatic check(input string name, input stored, input expected);
    if (q_before !== stored)
      $display("FAIL %s: Q was %b before the edge, not %b", name, q_before, stored);
    else if (q !== expected)
      $display("FAIL %s: Q is %b, expected %b", name, q, expected);
    else
      $display("PASS %s", name);
  endtask

  initial begin
    // CLK from 1 to X
    store(1'b0);
    d = 1'b1;
    #1 q_before = q;
    clk = 1'bx;
    #1 check("clk_1_to_x_d1_q0_goes_x", 1'b0, 1'bx);

    store(1'b1);
    d = 1'b0;
    #1 q_before = q;
    clk = 1'bx;
    #1 check("clk_1_to_x_d0_q1_goes_x", 1'b1, 1'bx);

    store(1'b0);
    q_before = q;
    clk = 1'bx;
    #1 check("clk_1_to_x_d0_q0_keeps", 1'b0, 1'b0);

    // CLK from X to 0
    d = 1'b1;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_x_to_0_d1_q0_goes_x", 1'b0, 1'bx);

    store(1'b1);
    clk = 1'bx;
    #1 d = 1'b0;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_x_to_0_d0_q1_goes_x", 1'b1, 1'bx);

    store(1'b1);
    clk = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_x_to_0_d1_q1_keeps", 1'b1, 1'b1);

    // CLK from 0 to X is no fall
    d = 1'b0;
    #1 q_before = q;
    clk = 1'bx;
    #1 check("clk_0_to_x_d0_q1_keeps", 1'b1, 1'b1);

    // D at X at a real capture, then a real capture after X
    store(1'b0);
    d = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("d_x_at_clk_fall_goes_x", 1'b0, 1'bx);

    clk = 1'b1;
    #1 d = 1'b1;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_fall_after_x_takes_d", 1'bx, 1'b1);

    $finish;
  end
endmodule
