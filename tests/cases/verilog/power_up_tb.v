// Both cells from power-up, with inputs set in their declarations or at time zero
`timescale 1ns/1ps
module power_up_tb;
  reg d = 1'b1;
  reg sleep = 1'b0;
  reg clk_low = 1'b0;
  reg clk_high = 1'b1;
  reg clk_set_low;
  reg clk_set_high;
  reg sleep_set;
  wire [7:0] q;

  // CLK and SLEEP start low, declared and assigned at time zero
  ANQ_GDFF_1 gdff_declared_low (.CLK(clk_low), .D(d), .SLEEP(sleep), .Q(q[0]));
  ANQ_TGFF_1 tgff_declared_low (.CLK(clk_low), .D(d), .Q(q[1]));
  ANQ_GDFF_1 gdff_assigned_low (.CLK(clk_set_low), .D(d), .SLEEP(sleep_set), .Q(q[2]));
  ANQ_TGFF_1 tgff_assigned_low (.CLK(clk_set_low), .D(d), .Q(q[3]));

  // CLK starts high, so its first fall is a real capture
  ANQ_GDFF_1 gdff_declared_high (.CLK(clk_high), .D(d), .SLEEP(sleep), .Q(q[4]));
  ANQ_TGFF_1 tgff_declared_high (.CLK(clk_high), .D(d), .Q(q[5]));
  ANQ_GDFF_1 gdff_assigned_high (.CLK(clk_set_high), .D(d), .SLEEP(sleep_set), .Q(q[6]));
  ANQ_TGFF_1 tgff_assigned_high (.CLK(clk_set_high), .D(d), .Q(q[7]));

  task automatic check(input string name, input actual, input expected);
    if (actual !== expected)
      $display("FAIL %s: Q is %b, expected %b", name, actual, expected);
    else
      $display("PASS %s", name);
  endtask

  initial begin
    clk_set_low = 1'b0;
    clk_set_high = 1'b1;
    sleep_set = 1'b0;

    // no capture before the first CLK rise
    #0.5 check("gdff_declared_low_no_capture_at_time_zero", q[0], 1'bx);
    check("tgff_declared_low_no_capture_at_time_zero", q[1], 1'bx);
    check("gdff_assigned_low_no_capture_at_time_zero", q[2], 1'bx);
    check("tgff_assigned_low_no_capture_at_time_zero", q[3], 1'bx);

    // first fall of CLK from high
    clk_high = 1'b0;
    clk_set_high = 1'b0;
    #0.5 check("gdff_declared_high_first_fall_takes_d", q[4], 1'b1);
    check("tgff_declared_high_first_fall_takes_d", q[5], 1'b1);
    check("gdff_assigned_high_first_fall_takes_d", q[6], 1'b1);
    check("tgff_assigned_high_first_fall_takes_d", q[7], 1'b1);

    // no capture at the first CLK rise
    clk_low = 1'b1;
    clk_set_low = 1'b1;
    #0.5 check("gdff_declared_low_no_capture_at_rise", q[0], 1'bx);
    check("tgff_declared_low_no_capture_at_rise", q[1], 1'bx);
    check("gdff_assigned_low_no_capture_at_rise", q[2], 1'bx);
    check("tgff_assigned_low_no_capture_at_rise", q[3], 1'bx);

    // first real fall
    clk_low = 1'b0;
    clk_set_low = 1'b0;
    #0.5 check("gdff_declared_low_first_fall_takes_d", q[0], 1'b1);
    check("tgff_declared_low_first_fall_takes_d", q[1], 1'b1);
    check("gdff_assigned_low_first_fall_takes_d", q[2], 1'b1);
    check("tgff_assigned_low_first_fall_takes_d", q[3], 1'b1);

    $finish;
  end
endmodule
