ANQ_GDFF_1 storing a 0 and woken once, a second deck for case wake0_2 written apart from anquo.wake
.include corner.inc
.include cell.spice

* CLK at 400 MHz with 166.7 ps ramps, rising at 1.25 ns and then every 2.5 ns
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1.25n 166.7p 166.7p 1.0833n 2.5n)

* D stores 0 in the first cycle and rises at 5.3125 ns, while the cell sleeps
VD d 0 PWL(0 0 5.3125n 0 5.4792n {vdd})

* SLEEP rises in the middle of the second high phase and falls in the middle of the third
VSLEEP sleep 0 PWL(0 0 4.375n 0 4.5417n {vdd} 6.875n {vdd} 7.0417n 0)

X1 clk d sleep q vdd vss ANQ_GDFF_1
CQ q 0 10f

.option trtol=1
.tran 2p 11.25n 0 5p

* from the wake to the CLK fall at 7.5 ns
.meas tran gck_min min v(x1.gck) from=6.875n to=7.5n
.meas tran s_min min v(x1.s) from=6.875n to=7.5n
.meas tran s_max max v(x1.s) from=6.875n to=7.5n
.meas tran s_held find v(x1.s) at=6.865n
.meas tran q_held find v(q) at=6.865n

* GCKB falling to GCK rising at the CLK rise at 3.75 ns
.meas tran overlap trig v(x1.gckb) val={vdd/2} td=3.65n fall=1 targ v(x1.gck) val={vdd/2} td=3.65n rise=1

.control
set num_threads=1
.endc
.end
