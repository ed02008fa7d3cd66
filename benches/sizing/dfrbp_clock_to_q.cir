sg13g2_dfrbp_1 clock-to-Q

.include corner.inc
.include sg13g2_stdcell.spice

.param tr = {100p / 0.6}
.param lo = 0
.param hi = {vdd}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VRESET reset_b 0 {vdd}

* stimulus, captures on the rising edges at 2, 6 and 10 ns
VCLK clk 0 PWL(0 {lo} 2n {lo} {2n+tr} {hi} 4n {hi} {4n+tr} {lo} 6n {lo} {6n+tr} {hi} 8n {hi} {8n+tr} {lo}
+ 10n {lo} {10n+tr} {hi} 12n {hi} {12n+tr} {lo})
VD d 0 PWL(0 {lo} 3n {lo} {3n+tr} {hi} 7n {hi} {7n+tr} {lo})

* kit cell with 10 fF on Q
X1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
CQ q 0 10f

.tran 2p 14n

* capture of 0, 1 and 0, no capture on falling CLK
.meas tran q_cap0_a find v(q) at=3.5n
.meas tran q_fall_a find v(q) at=5.5n
.meas tran q_cap1 find v(q) at=7.5n
.meas tran q_fall_b find v(q) at=9.5n
.meas tran q_cap0_b find v(q) at=11.5n

* clock-to-Q of the captures at 6 ns and 10 ns
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1 td=5n
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=1 td=9n

* charge into CLK on its edge at 4 ns and into D on its edge at 3 ns, master closed
.meas tran charge_clk integ i(vclk) from=3.9n to=5n
.meas tran charge_d integ i(vd) from=2.9n to=3.9n

.control
set num_threads=1
run
.endc

.end
