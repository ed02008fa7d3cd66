ANQ_GDFF_1 retention operating point

.include corner.inc
.include cell.spice

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* asleep with CLK low, the master driving the level opposite to the stored bit
VCLK clk 0 0
VSLEEP sleep 0 {vdd}
VD0 d0 0 {vdd}
VD1 d1 0 0
X0 clk d0 sleep q0 vdd vss s0 ANQ_GDFF_1_probe
X1 clk d1 sleep q1 vdd vss s1 ANQ_GDFF_1_probe
CQ0 q0 0 10f
CQ1 q1 0 10f

* Clamp S to the stored level, then release the clamp over sixteen decades of conductance.
* Each DC point starts from the last, so the held state is followed from the clamp
* instead of guessed by a nodeset, and a state that does not exist is lost as it should be.
VX x 0 0
BCLAMP0 s0 0 I = v(s0) * pwr(10, -2 - 16 * v(x))
BCLAMP1 s1 0 I = (v(s1) - {vdd}) * pwr(10, -2 - 16 * v(x))

* switching threshold of the inverter that reads S
XR vm vm vdd vss ANQ_GDFF_1_reader

.control
set num_threads=1
dc VX 0 1 0.005
meas dc s0_clamped find v(s0) at=0
meas dc s1_clamped find v(s1) at=0
meas dc s0 find v(s0) at=1
meas dc sb0 find v(x0.sb) at=1
meas dc q0 find v(q0) at=1
meas dc s1 find v(s1) at=1
meas dc sb1 find v(x1.sb) at=1
meas dc q1 find v(q1) at=1
meas dc vm find v(vm) at=1
.endc

.end
