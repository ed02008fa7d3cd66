tcq bench, written by python3 -m anquo.benches from the clock-to-Q plan in anquo.benches; do not edit

* Inputs ramp in 166.7 ps from rail to rail, 100 ps from 20 to 80 %
VSS vss 0 0

* stimulus
Vclk w_clk 0 PWL(0n 0 2n 0 2.1667n {vdd} 4n {vdd} 4.1667n 0 6n 0
+ 6.1667n {vdd} 8n {vdd} 8.1667n 0 10n 0 10.1667n {vdd} 12n {vdd}
+ 12.1667n 0 14n 0 14.1667n {vdd} 16n {vdd} 16.1667n 0)
Vd w_d 0 PWL(0n 0 9n 0 9.1667n {vdd} 13n {vdd} 13.1667n 0)
Vlow w_low 0 0
Vhigh w_high 0 {vdd}

* ANQ_GDFF_1 as gdff_1
Vs_gdff_1 s_gdff_1 0 {vdd}
Xgdff_1 w_clk w_d w_low q_gdff_1 s_gdff_1 vss ANQ_GDFF_1
Cgdff_1 q_gdff_1 0 10f

* ANQ_TGFF_1 as tgff_1
Vs_tgff_1 s_tgff_1 0 {vdd}
Xtgff_1 w_clk w_d q_tgff_1 s_tgff_1 vss ANQ_TGFF_1
Ctgff_1 q_tgff_1 0 10f

* sg13g2_dfrbp_1 as dfrbp
Vs_dfrbp s_dfrbp 0 {vdd}
Xdfrbp q_dfrbp dfrbp_q_n_open w_clk w_d w_high s_dfrbp vss sg13g2_dfrbp_1
Cdfrbp q_dfrbp 0 10f

.option trtol=1
.tran 10p 18n 0 5p

* clock-to-Q from CLK at half VDD to Q at half VDD
.meas tran tcq_gdff_1_rise trig v(w_clk) val={vdd/2} td=11n fall=1 targ v(q_gdff_1) val={vdd/2} td=11n rise=1
.meas tran gdff_1_rise_ps param='tcq_gdff_1_rise*1e12'
.meas tran tcq_gdff_1_fall trig v(w_clk) val={vdd/2} td=15n fall=1 targ v(q_gdff_1) val={vdd/2} td=15n fall=1
.meas tran gdff_1_fall_ps param='tcq_gdff_1_fall*1e12'
.meas tran tcq_tgff_1_rise trig v(w_clk) val={vdd/2} td=11n fall=1 targ v(q_tgff_1) val={vdd/2} td=11n rise=1
.meas tran tgff_1_rise_ps param='tcq_tgff_1_rise*1e12'
.meas tran tcq_tgff_1_fall trig v(w_clk) val={vdd/2} td=15n fall=1 targ v(q_tgff_1) val={vdd/2} td=15n fall=1
.meas tran tgff_1_fall_ps param='tcq_tgff_1_fall*1e12'
.meas tran tcq_dfrbp_rise trig v(w_clk) val={vdd/2} td=9n rise=1 targ v(q_dfrbp) val={vdd/2} td=9n rise=1
.meas tran dfrbp_rise_ps param='tcq_dfrbp_rise*1e12'
.meas tran tcq_dfrbp_fall trig v(w_clk) val={vdd/2} td=13n rise=1 targ v(q_dfrbp) val={vdd/2} td=13n fall=1
.meas tran dfrbp_fall_ps param='tcq_dfrbp_fall*1e12'
.meas tran gdff_1_to_dfrbp param='(tcq_gdff_1_rise+tcq_gdff_1_fall)/(tcq_dfrbp_rise+tcq_dfrbp_fall)'
.meas tran tgff_1_to_dfrbp param='(tcq_tgff_1_rise+tcq_tgff_1_fall)/(tcq_dfrbp_rise+tcq_dfrbp_fall)'

.control
set num_threads=1
.endc

.end
