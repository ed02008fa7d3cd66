// ANQ_GDFF_1 with X on CLK or SLEEP at a possible capture
`timescale 1ns/1ps
module gdff_x_tb;
  reg clk = 1'b1;
  reg d = 1'b0;
  reg sleep = 1'b0;
  reg q_before;
  wire q;

  ANQ_GDFF_1 dut (.CLK(clk), .D(d), .SLEEP(sleep), .Q(q));

  // Store a level with a clean CLK fall while awake, and end with CLK high
  task automatic store(input level);
    begin
      clk = 1'b1;
      #1 sleep = 1'b0;
      d = level;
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
    // SLEEP at X while CLK falls
    store(1'b0);
    sleep = 1'bx;
    d = 1'b1;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("sleep_x_at_clk_fall_d1_q0_goes_x", 1'b0, 1'bx);

    store(1'b1);
    sleep = 1'bx;
    d = 1'b0;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("sleep_x_at_clk_fall_d0_q1_goes_x", 1'b1, 1'bx);

    store(1'b0);
    sleep = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("sleep_x_at_clk_fall_d0_q0_keeps", 1'b0, 1'b0);

    store(1'b1);
    sleep = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("sleep_x_at_clk_fall_d1_q1_keeps", 1'b1, 1'b1);

    // CLK from 1 to X while awake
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

    store(1'b1);
    q_before = q;
    clk = 1'bx;
    #1 check("clk_1_to_x_d1_q1_keeps", 1'b1, 1'b1);

    // CLK from X to 0 while awake
    d = 1'b0;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_x_to_0_d0_q1_goes_x", 1'b1, 1'bx);

    store(1'b0);
    clk = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_x_to_0_d0_q0_keeps", 1'b0, 1'b0);

    // CLK from 0 to X is no fall
    d = 1'b1;
    #1 q_before = q;
    clk = 1'bx;
    #1 check("clk_0_to_x_d1_q0_keeps", 1'b0, 1'b0);

    // SLEEP falling while CLK is X
    store(1'b0);
    sleep = 1'b1;
    #1 clk = 1'bx;
    d = 1'b1;
    #1 q_before = q;
    sleep = 1'b0;
    #1 check("sleep_fall_with_clk_x_d1_q0_goes_x", 1'b0, 1'bx);

    store(1'b0);
    sleep = 1'b1;
    #1 clk = 1'bx;
    #1 q_before = q;
    sleep = 1'b0;
    #1 check("sleep_fall_with_clk_x_d0_q0_keeps", 1'b0, 1'b0);

    // SLEEP through X while CLK is low
    store(1'b1);
    clk = 1'b0;
    #1 d = 1'b0;
    #1 q_before = q;
    sleep = 1'bx;
    #1 check("sleep_0_to_x_with_clk_low_d0_q1_keeps", 1'b1, 1'b1);

    q_before = q;
    sleep = 1'b1;
    #1 check("sleep_x_to_1_with_clk_low_d0_q1_keeps", 1'b1, 1'b1);

    q_before = q;
    sleep = 1'bx;
    #1 check("sleep_1_to_x_with_clk_low_d0_q1_goes_x", 1'b1, 1'bx);

    store(1'b0);
    sleep = 1'bx;
    #1 clk = 1'b0;
    #1 d = 1'b1;
    #1 q_before = q;
    sleep = 1'b0;
    #1 check("sleep_x_to_0_with_clk_low_d1_q0_goes_x", 1'b0, 1'bx);

    // D at X at a real capture, then a real capture after X
    store(1'b1);
    d = 1'bx;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("d_x_at_clk_fall_goes_x", 1'b1, 1'bx);

    clk = 1'b1;
    #1 d = 1'b0;
    #1 q_before = q;
    clk = 1'b0;
    #1 check("clk_fall_after_x_takes_d", 1'bx, 1'b0);

    $finish;
  end
endmodule
