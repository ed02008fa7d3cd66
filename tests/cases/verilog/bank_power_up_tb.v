// Both banks from power-up, with inputs set in their declarations or at time zero
`timescale 1ns/1ps
module bank_power_up_tb;
  reg [3:0] d = 4'b0110;
  reg sleep = 1'b0;
  reg clk_low = 1'b0;
  reg clk_high = 1'b1;
  reg clk_set_low;
  reg clk_set_high;
  reg sleep_set;
  wire [1:0] gdff2_declared_low, gdff2_assigned_low, gdff2_declared_high, gdff2_assigned_high;
  wire [3:0] gdff4_declared_low, gdff4_assigned_low, gdff4_declared_high, gdff4_assigned_high;

  // CLK and SLEEP start low, declared and assigned at time zero
  ANQ_GDFF2_1 bank2_declared_low (.CLK(clk_low), .D0(d[0]), .D1(d[1]), .SLEEP(sleep),
                                  .Q0(gdff2_declared_low[0]), .Q1(gdff2_declared_low[1]));
  ANQ_GDFF4_1 bank4_declared_low (.CLK(clk_low), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .SLEEP(sleep),
                                  .Q0(gdff4_declared_low[0]), .Q1(gdff4_declared_low[1]),
                                  .Q2(gdff4_declared_low[2]), .Q3(gdff4_declared_low[3]));
  ANQ_GDFF2_1 bank2_assigned_low (.CLK(clk_set_low), .D0(d[0]), .D1(d[1]), .SLEEP(sleep_set),
                                  .Q0(gdff2_assigned_low[0]), .Q1(gdff2_assigned_low[1]));
  ANQ_GDFF4_1 bank4_assigned_low (.CLK(clk_set_low), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .SLEEP(sleep_set),
                                  .Q0(gdff4_assigned_low[0]), .Q1(gdff4_assigned_low[1]),
                                  .Q2(gdff4_assigned_low[2]), .Q3(gdff4_assigned_low[3]));

  // CLK starts high, so its first fall is a real capture
  ANQ_GDFF2_1 bank2_declared_high (.CLK(clk_high), .D0(d[0]), .D1(d[1]), .SLEEP(sleep),
                                   .Q0(gdff2_declared_high[0]), .Q1(gdff2_declared_high[1]));
  ANQ_GDFF4_1 bank4_declared_high (.CLK(clk_high), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .SLEEP(sleep),
                                   .Q0(gdff4_declared_high[0]), .Q1(gdff4_declared_high[1]),
                                   .Q2(gdff4_declared_high[2]), .Q3(gdff4_declared_high[3]));
  ANQ_GDFF2_1 bank2_assigned_high (.CLK(clk_set_high), .D0(d[0]), .D1(d[1]), .SLEEP(sleep_set),
                                   .Q0(gdff2_assigned_high[0]), .Q1(gdff2_assigned_high[1]));
  ANQ_GDFF4_1 bank4_assigned_high (.CLK(clk_set_high), .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .SLEEP(sleep_set),
                                   .Q0(gdff4_assigned_high[0]), .Q1(gdff4_assigned_high[1]),
                                   .Q2(gdff4_assigned_high[2]), .Q3(gdff4_assigned_high[3]));

  // Judge a bank's word, the two-bit bank in the low bits
  task automatic check(input string name, input [3:0] actual, input [3:0] expected);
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
    #0.5 check("gdff2_declared_low_no_capture_at_time_zero", {2'b00, gdff2_declared_low}, 4'b00xx);
    check("gdff4_declared_low_no_capture_at_time_zero", gdff4_declared_low, 4'bxxxx);
    check("gdff2_assigned_low_no_capture_at_time_zero", {2'b00, gdff2_assigned_low}, 4'b00xx);
    check("gdff4_assigned_low_no_capture_at_time_zero", gdff4_assigned_low, 4'bxxxx);

    // first fall of CLK from high
    clk_high = 1'b0;
    clk_set_high = 1'b0;
    #0.5 check("gdff2_declared_high_first_fall_takes_d", {2'b00, gdff2_declared_high}, {2'b00, d[1:0]});
    check("gdff4_declared_high_first_fall_takes_d", gdff4_declared_high, d);
    check("gdff2_assigned_high_first_fall_takes_d", {2'b00, gdff2_assigned_high}, {2'b00, d[1:0]});
    check("gdff4_assigned_high_first_fall_takes_d", gdff4_assigned_high, d);

    // no capture at the first CLK rise
    clk_low = 1'b1;
    clk_set_low = 1'b1;
    #0.5 check("gdff2_declared_low_no_capture_at_rise", {2'b00, gdff2_declared_low}, 4'b00xx);
    check("gdff4_declared_low_no_capture_at_rise", gdff4_declared_low, 4'bxxxx);
    check("gdff2_assigned_low_no_capture_at_rise", {2'b00, gdff2_assigned_low}, 4'b00xx);
    check("gdff4_assigned_low_no_capture_at_rise", gdff4_assigned_low, 4'bxxxx);

    // first real fall
    clk_low = 1'b0;
    clk_set_low = 1'b0;
    #0.5 check("gdff2_declared_low_first_fall_takes_d", {2'b00, gdff2_declared_low}, {2'b00, d[1:0]});
    check("gdff4_declared_low_first_fall_takes_d", gdff4_declared_low, d);
    check("gdff2_assigned_low_first_fall_takes_d", {2'b00, gdff2_assigned_low}, {2'b00, d[1:0]});
    check("gdff4_assigned_low_first_fall_takes_d", gdff4_assigned_low, d);

    $finish;
  end
endmodule
