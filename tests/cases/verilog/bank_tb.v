// ANQ_GDFF2_1 and ANQ_GDFF4_1 storing, holding asleep and taking X on SLEEP
`timescale 1ns/1ps
module bank_tb;
  reg clk = 1'b1;
  reg sleep = 1'b0;
  reg [3:0] d = 4'b0000;
  reg [1:0] q2_before;
  reg [3:0] q4_before;
  wire [1:0] q2;
  wire [3:0] q4;

  // The two-bit bank takes the low two bits of every word
  ANQ_GDFF2_1 bank2 (.CLK(clk), .D0(d[0]), .D1(d[1]), .SLEEP(sleep), .Q0(q2[0]), .Q1(q2[1]));
  ANQ_GDFF4_1 bank4 (.CLK(clk), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .SLEEP(sleep),
                     .Q0(q4[0]), .Q1(q4[1]), .Q2(q4[2]), .Q3(q4[3]));

  // Store a word with a clean CLK fall while awake, and end with CLK high
  task automatic store(input [3:0] word);
    begin
      clk = 1'b1;
      #1 sleep = 1'b0;
      d = word;
      #1 clk = 1'b0;
      #1 clk = 1'b1;
      #1;
    end
  endtask

  // Judge both banks against the words stored before the edge and expected after it
  task automatic judge(input string step, input [3:0] stored, input [3:0] expected);
    begin
      if (q2_before !== stored[1:0])
        $display("FAIL gdff2_%s: Q1 Q0 were %b before the edge, not %b", step, q2_before, stored[1:0]);
      else if (q2 !== expected[1:0])
        $display("FAIL gdff2_%s: Q1 Q0 are %b, expected %b", step, q2, expected[1:0]);
      else
        $display("PASS gdff2_%s", step);
      if (q4_before !== stored)
        $display("FAIL gdff4_%s: Q3 to Q0 were %b before the edge, not %b", step, q4_before, stored);
      else if (q4 !== expected)
        $display("FAIL gdff4_%s: Q3 to Q0 are %b, expected %b", step, q4, expected);
      else
        $display("PASS gdff4_%s", step);
    end
  endtask

  // Sample Q, let CLK fall and judge Q
  task automatic fall(input string step, input [3:0] stored, input [3:0] expected);
    begin
      #1 q2_before = q2;
      q4_before = q4;
      clk = 1'b0;
      #1 judge(step, stored, expected);
    end
  endtask

  initial begin
    // Each bit stores its own D, rising and falling
    store(4'b1010);
    d = 4'b0101;
    fall("stores_0101", 4'b1010, 4'b0101);

    clk = 1'b1;
    #1 d = 4'b1010;
    fall("stores_1010", 4'b0101, 4'b1010);

    clk = 1'b1;
    #1 d = 4'b0011;
    fall("stores_0011", 4'b1010, 4'b0011);

    clk = 1'b1;
    #1 d = 4'b1100;
    fall("stores_1100", 4'b0011, 4'b1100);

    // Two CLK falls asleep with every D opposite, then a fall awake
    store(4'b0110);
    sleep = 1'b1;
    #1 d = 4'b1001;
    #1 clk = 1'b0;
    #1 clk = 1'b1;
    fall("asleep_holds_0110_against_1001", 4'b0110, 4'b0110);

    clk = 1'b1;
    #1 sleep = 1'b0;
    fall("awake_again_stores_1001", 4'b0110, 4'b1001);

    clk = 1'b1;
    #1 sleep = 1'b1;
    #1 d = 4'b0110;
    #1 clk = 1'b0;
    #1 clk = 1'b1;
    fall("asleep_holds_1001_against_0110", 4'b1001, 4'b1001);

    clk = 1'b1;
    #1 sleep = 1'b0;
    fall("awake_again_stores_0110", 4'b1001, 4'b0110);

    // SLEEP at X while CLK falls
    store(4'b0101);
    sleep = 1'bx;
    d = 4'b0011;
    fall("sleep_x_q0101_d0011_goes_0xx1", 4'b0101, 4'b0xx1);

    store(4'b1010);
    sleep = 1'bx;
    d = 4'b1100;
    fall("sleep_x_q1010_d1100_goes_1xx0", 4'b1010, 4'b1xx0);

    clk = 1'b1;
    #1 sleep = 1'b0;
    d = 4'b0110;
    fall("clk_fall_after_x_stores_0110", 4'b1xx0, 4'b0110);

    // Wake once while CLK is low, which each bank reports once
    clk = 1'b1;
    #1 sleep = 1'b1;
    #1 clk = 1'b0;
    #1 sleep = 1'b0;
    #1 $finish;
  end
endmodule
