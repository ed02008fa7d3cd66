ANQ_GDFF_1 wake after the CLK fall

.include corner.inc
.include cell.spice

.param tr = {100p / 0.6}
.param lo = 0
.param hi = {vdd}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* stimulus at 400 MHz, every edge starts at its listed time
VCLK clk 0 PWL(0 {hi} 2.5n {hi} {2.5n+tr} {lo} 3.75n {lo} {3.75n+tr} {hi} 5n {hi} {5n+tr} {lo}
+ 6.25n {lo} {6.25n+tr} {hi} 7.5n {hi} {7.5n+tr} {lo} 8.75n {lo} {8.75n+tr} {hi}
+ 10n {hi} {10n+tr} {lo} 11.25n {lo} {11.25n+tr} {hi})
VD d 0 PWL(0 {lo} 7.6n {lo} {7.6n+tr} {hi})

* Both cells go to sleep while CLK is high. The late cell wakes 0.2 ns after the CLK fall
* at 7.5 ns and the control cell wakes while CLK is still high.
VLATE sleep_late 0 PWL(0 {lo} 4.25n {lo} {4.25n+tr} {hi} 7.7n {hi} {7.7n+tr} {lo})
VEARLY sleep_early 0 PWL(0 {lo} 4.25n {lo} {4.25n+tr} {hi} 6.75n {hi} {6.75n+tr} {lo})

* cells under test with 10 fF on Q
XLATE clk d sleep_late q_late vdd vss ANQ_GDFF_1
XEARLY clk d sleep_early q_early vdd vss ANQ_GDFF_1
CLATE q_late 0 10f
CEARLY q_early 0 10f

* start from a stored 1 so that the first capture is a change
.nodeset v(xlate.s)=1 v(xlate.sb)=0 v(xlate.f)=1 v(q_late)=1
.nodeset v(xearly.s)=1 v(xearly.sb)=0 v(xearly.f)=1 v(q_early)=1

.tran 2p 11.5n

* normal capture of 0 at 2.5 ns
.meas tran q_late_stored find v(q_late) at=7.4n
.meas tran q_early_stored find v(q_early) at=7.4n
.meas tran tcq_fall trig v(clk) val={vdd/2} fall=1 targ v(q_late) val={vdd/2} fall=1

* stored bit after the CLK fall at 7.5 ns, with D rising at 7.6 ns
.meas tran q_late_after find v(q_late) at=8.7n
.meas tran q_early_after find v(q_early) at=8.7n
.meas tran q_early_max max v(q_early) from=7.5n to=8.7n
.meas tran tcq_late trig v(clk) val={vdd/2} fall=3 targ v(q_late) val={vdd/2} rise=1 td=7n

* normal capture of 1 by the control cell at 10 ns
.meas tran q_early_final find v(q_early) at=11.2n
.meas tran tcq_rise trig v(clk) val={vdd/2} fall=4 targ v(q_early) val={vdd/2} rise=1 td=9n

.control
set num_threads=1
run
.endc

.end
