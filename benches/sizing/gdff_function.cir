ANQ_GDFF_1 function and clock-to-Q

.include corner.inc
.include cell.spice

.param tr = {100p / 0.6}
.param lo = 0
.param hi = {vdd}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* stimulus, every edge starts at its listed time
VCLK clk 0 PWL(0 {hi} 2n {hi} {2n+tr} {lo} 4n {lo} {4n+tr} {hi} 6n {hi} {6n+tr} {lo} 8n {lo} {8n+tr} {hi}
+ 10n {hi} {10n+tr} {lo} 12n {lo} {12n+tr} {hi} 14n {hi} {14n+tr} {lo} 16n {lo} {16n+tr} {hi}
+ 18n {hi} {18n+tr} {lo} 20n {lo} {20n+tr} {hi} 22n {hi} {22n+tr} {lo} 24n {lo} {24n+tr} {hi}
+ 26n {hi} {26n+tr} {lo} 28n {lo} {28n+tr} {hi} 30n {hi} {30n+tr} {lo} 32n {lo} {32n+tr} {hi}
+ 34n {hi} {34n+tr} {lo})
VD d 0 PWL(0 {lo} 3n {lo} {3n+tr} {hi} 7n {hi} {7n+tr} {lo} 13.3n {lo} {13.3n+tr} {hi}
+ 16.5n {hi} {16.5n+tr} {lo} 17.3n {lo} {17.3n+tr} {hi} 25.3n {hi} {25.3n+tr} {lo}
+ 28.5n {lo} {28.5n+tr} {hi} 29.3n {hi} {29.3n+tr} {lo})
VSLEEP sleep 0 PWL(0 {lo} 12.8n {lo} {12.8n+tr} {hi} 20.8n {hi} {20.8n+tr} {lo}
+ 24.8n {lo} {24.8n+tr} {hi} 32.8n {hi} {32.8n+tr} {lo})

* cell under test with 10 fF on Q
X1 clk d sleep q vdd vss ANQ_GDFF_1
CQ q 0 10f

* start from a stored 1 so that the first capture is a change
.nodeset v(x1.s)=1 v(x1.sb)=0 v(x1.f)=1 v(x1.q)=1

.tran 2p 36n

* capture of 0, no capture on rising CLK, capture of 1, capture of 0
.meas tran q_cap0_a find v(q) at=3.5n
.meas tran q_rise_a find v(q) at=5.5n
.meas tran q_cap1 find v(q) at=7.5n
.meas tran q_rise_b find v(q) at=9.5n
.meas tran q_cap0_b find v(q) at=11.5n

* stored 0 held asleep, then woken while CLK is high, then captured
.meas tran q_sleep0_max max v(q) from=12n to=22n
.meas tran q_wake0 find v(q) at=21.8n
.meas tran q_after0 find v(q) at=23.5n

* stored 1 held asleep, then woken while CLK is high, then captured
.meas tran q_sleep1_min min v(q) from=24n to=34n
.meas tran q_wake1 find v(q) at=33.8n
.meas tran q_after1 find v(q) at=35.5n

* clock-to-Q of the captures at 6 ns and 10 ns
.meas tran tcq_rise trig v(clk) val={vdd/2} fall=2 targ v(q) val={vdd/2} rise=1 td=5n
.meas tran tcq_fall trig v(clk) val={vdd/2} fall=3 targ v(q) val={vdd/2} fall=1 td=9n

* charge into CLK on its edge at 4 ns and into D on its edge at 3 ns, master closed
.meas tran charge_clk integ i(vclk) from=3.9n to=5n
.meas tran charge_d integ i(vd) from=2.9n to=3.9n

.control
set num_threads=1
run
.endc

.end
