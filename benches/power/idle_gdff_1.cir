idle_gdff_1 bench, written by python3 -m anquo.benches from the idle plan in anquo.benches; do not edit

* Inputs ramp in 166.7 ps from rail to rail, 100 ps from 20 to 80 %
VSS vss 0 0

* stimulus
Vclk w_clk 0 PWL(0n 0 5n 0 5.1667n {vdd} 10n {vdd} 10.1667n 0 15n 0
+ 15.1667n {vdd} 20n {vdd} 20.1667n 0 25n 0 25.1667n {vdd} 30n {vdd}
+ 30.1667n 0 35n 0 35.1667n {vdd} 40n {vdd} 40.1667n 0 45n 0
+ 45.1667n {vdd} 50n {vdd} 50.1667n 0 55n 0 55.1667n {vdd} 60n {vdd}
+ 60.1667n 0 65n 0 65.1667n {vdd} 70n {vdd} 70.1667n 0)
Vlow w_low 0 0
Vasleep w_asleep 0 PWL(0n 0 17.5n 0 17.6667n {vdd})
Vhigh w_high 0 {vdd}
Vtoggle w_toggle 0 PWL(0n 0 22.5n 0 22.6667n {vdd} 42.5n {vdd} 42.6667n 0 62.5n 0
+ 62.6667n {vdd})

* unloaded sg13g2_buf_2 drivers, one a waveform, each on its own supply
Vs_ref_clk s_ref_clk 0 {vdd}
Xref_clk ref_clk w_clk s_ref_clk vss sg13g2_buf_2
Vs_ref_low s_ref_low 0 {vdd}
Xref_low ref_low w_low s_ref_low vss sg13g2_buf_2
Vs_ref_asleep s_ref_asleep 0 {vdd}
Xref_asleep ref_asleep w_asleep s_ref_asleep vss sg13g2_buf_2
Vs_ref_high s_ref_high 0 {vdd}
Xref_high ref_high w_high s_ref_high vss sg13g2_buf_2
Vs_ref_toggle s_ref_toggle 0 {vdd}
Xref_toggle ref_toggle w_toggle s_ref_toggle vss sg13g2_buf_2

* ANQ_GDFF_1 as asleep_d0
Vs_asleep_d0 s_asleep_d0 0 {vdd}
Vs_asleep_d0_clk s_asleep_d0_clk 0 {vdd}
Xasleep_d0_clk asleep_d0_clk w_clk s_asleep_d0_clk vss sg13g2_buf_2
Vs_asleep_d0_d s_asleep_d0_d 0 {vdd}
Xasleep_d0_d asleep_d0_d w_low s_asleep_d0_d vss sg13g2_buf_2
Vs_asleep_d0_sleep s_asleep_d0_sleep 0 {vdd}
Xasleep_d0_sleep asleep_d0_sleep w_asleep s_asleep_d0_sleep vss sg13g2_buf_2
Xasleep_d0 asleep_d0_clk asleep_d0_d asleep_d0_sleep q_asleep_d0 s_asleep_d0 vss ANQ_GDFF_1
Casleep_d0 q_asleep_d0 0 10f

* ANQ_GDFF_1 as awake_d0
Vs_awake_d0 s_awake_d0 0 {vdd}
Vs_awake_d0_clk s_awake_d0_clk 0 {vdd}
Xawake_d0_clk awake_d0_clk w_clk s_awake_d0_clk vss sg13g2_buf_2
Vs_awake_d0_d s_awake_d0_d 0 {vdd}
Xawake_d0_d awake_d0_d w_low s_awake_d0_d vss sg13g2_buf_2
Vs_awake_d0_sleep s_awake_d0_sleep 0 {vdd}
Xawake_d0_sleep awake_d0_sleep w_low s_awake_d0_sleep vss sg13g2_buf_2
Xawake_d0 awake_d0_clk awake_d0_d awake_d0_sleep q_awake_d0 s_awake_d0 vss ANQ_GDFF_1
Cawake_d0 q_awake_d0 0 10f

* sg13g2_dfrbp_1 as dfrbp_d0
Vs_dfrbp_d0 s_dfrbp_d0 0 {vdd}
Vs_dfrbp_d0_clk s_dfrbp_d0_clk 0 {vdd}
Xdfrbp_d0_clk dfrbp_d0_clk w_clk s_dfrbp_d0_clk vss sg13g2_buf_2
Vs_dfrbp_d0_d s_dfrbp_d0_d 0 {vdd}
Xdfrbp_d0_d dfrbp_d0_d w_low s_dfrbp_d0_d vss sg13g2_buf_2
Vs_dfrbp_d0_reset_b s_dfrbp_d0_reset_b 0 {vdd}
Xdfrbp_d0_reset_b dfrbp_d0_reset_b w_high s_dfrbp_d0_reset_b vss sg13g2_buf_2
Xdfrbp_d0 q_dfrbp_d0 dfrbp_d0_q_n_open dfrbp_d0_clk dfrbp_d0_d dfrbp_d0_reset_b s_dfrbp_d0 vss sg13g2_dfrbp_1
Cdfrbp_d0 q_dfrbp_d0 0 10f

* ANQ_GDFF_1 as asleep_d1
Vs_asleep_d1 s_asleep_d1 0 {vdd}
Vs_asleep_d1_clk s_asleep_d1_clk 0 {vdd}
Xasleep_d1_clk asleep_d1_clk w_clk s_asleep_d1_clk vss sg13g2_buf_2
Vs_asleep_d1_d s_asleep_d1_d 0 {vdd}
Xasleep_d1_d asleep_d1_d w_high s_asleep_d1_d vss sg13g2_buf_2
Vs_asleep_d1_sleep s_asleep_d1_sleep 0 {vdd}
Xasleep_d1_sleep asleep_d1_sleep w_asleep s_asleep_d1_sleep vss sg13g2_buf_2
Xasleep_d1 asleep_d1_clk asleep_d1_d asleep_d1_sleep q_asleep_d1 s_asleep_d1 vss ANQ_GDFF_1
Casleep_d1 q_asleep_d1 0 10f

* ANQ_GDFF_1 as awake_d1
Vs_awake_d1 s_awake_d1 0 {vdd}
Vs_awake_d1_clk s_awake_d1_clk 0 {vdd}
Xawake_d1_clk awake_d1_clk w_clk s_awake_d1_clk vss sg13g2_buf_2
Vs_awake_d1_d s_awake_d1_d 0 {vdd}
Xawake_d1_d awake_d1_d w_high s_awake_d1_d vss sg13g2_buf_2
Vs_awake_d1_sleep s_awake_d1_sleep 0 {vdd}
Xawake_d1_sleep awake_d1_sleep w_low s_awake_d1_sleep vss sg13g2_buf_2
Xawake_d1 awake_d1_clk awake_d1_d awake_d1_sleep q_awake_d1 s_awake_d1 vss ANQ_GDFF_1
Cawake_d1 q_awake_d1 0 10f

* sg13g2_dfrbp_1 as dfrbp_d1
Vs_dfrbp_d1 s_dfrbp_d1 0 {vdd}
Vs_dfrbp_d1_clk s_dfrbp_d1_clk 0 {vdd}
Xdfrbp_d1_clk dfrbp_d1_clk w_clk s_dfrbp_d1_clk vss sg13g2_buf_2
Vs_dfrbp_d1_d s_dfrbp_d1_d 0 {vdd}
Xdfrbp_d1_d dfrbp_d1_d w_high s_dfrbp_d1_d vss sg13g2_buf_2
Vs_dfrbp_d1_reset_b s_dfrbp_d1_reset_b 0 {vdd}
Xdfrbp_d1_reset_b dfrbp_d1_reset_b w_high s_dfrbp_d1_reset_b vss sg13g2_buf_2
Xdfrbp_d1 q_dfrbp_d1 dfrbp_d1_q_n_open dfrbp_d1_clk dfrbp_d1_d dfrbp_d1_reset_b s_dfrbp_d1 vss sg13g2_dfrbp_1
Cdfrbp_d1 q_dfrbp_d1 0 10f

* ANQ_GDFF_1 as asleep_toggle
Vs_asleep_toggle s_asleep_toggle 0 {vdd}
Vs_asleep_toggle_clk s_asleep_toggle_clk 0 {vdd}
Xasleep_toggle_clk asleep_toggle_clk w_clk s_asleep_toggle_clk vss sg13g2_buf_2
Vs_asleep_toggle_d s_asleep_toggle_d 0 {vdd}
Xasleep_toggle_d asleep_toggle_d w_toggle s_asleep_toggle_d vss sg13g2_buf_2
Vs_asleep_toggle_sleep s_asleep_toggle_sleep 0 {vdd}
Xasleep_toggle_sleep asleep_toggle_sleep w_asleep s_asleep_toggle_sleep vss sg13g2_buf_2
Xasleep_toggle asleep_toggle_clk asleep_toggle_d asleep_toggle_sleep q_asleep_toggle s_asleep_toggle vss ANQ_GDFF_1
Casleep_toggle q_asleep_toggle 0 10f

* ANQ_GDFF_1 as awake_toggle
Vs_awake_toggle s_awake_toggle 0 {vdd}
Vs_awake_toggle_clk s_awake_toggle_clk 0 {vdd}
Xawake_toggle_clk awake_toggle_clk w_clk s_awake_toggle_clk vss sg13g2_buf_2
Vs_awake_toggle_d s_awake_toggle_d 0 {vdd}
Xawake_toggle_d awake_toggle_d w_toggle s_awake_toggle_d vss sg13g2_buf_2
Vs_awake_toggle_sleep s_awake_toggle_sleep 0 {vdd}
Xawake_toggle_sleep awake_toggle_sleep w_low s_awake_toggle_sleep vss sg13g2_buf_2
Xawake_toggle awake_toggle_clk awake_toggle_d awake_toggle_sleep q_awake_toggle s_awake_toggle vss ANQ_GDFF_1
Cawake_toggle q_awake_toggle 0 10f

* sg13g2_dfrbp_1 as dfrbp_toggle
Vs_dfrbp_toggle s_dfrbp_toggle 0 {vdd}
Vs_dfrbp_toggle_clk s_dfrbp_toggle_clk 0 {vdd}
Xdfrbp_toggle_clk dfrbp_toggle_clk w_clk s_dfrbp_toggle_clk vss sg13g2_buf_2
Vs_dfrbp_toggle_d s_dfrbp_toggle_d 0 {vdd}
Xdfrbp_toggle_d dfrbp_toggle_d w_toggle s_dfrbp_toggle_d vss sg13g2_buf_2
Vs_dfrbp_toggle_reset_b s_dfrbp_toggle_reset_b 0 {vdd}
Xdfrbp_toggle_reset_b dfrbp_toggle_reset_b w_high s_dfrbp_toggle_reset_b vss sg13g2_buf_2
Xdfrbp_toggle q_dfrbp_toggle dfrbp_toggle_q_n_open dfrbp_toggle_clk dfrbp_toggle_d dfrbp_toggle_reset_b s_dfrbp_toggle vss sg13g2_dfrbp_1
Cdfrbp_toggle q_dfrbp_toggle 0 10f

.option trtol=1
.tran 10p 75n 0 50p

* mean supply currents over the idle window, negative when drawn
.meas tran i_ref_clk_idle avg i(Vs_ref_clk) from=31.25n to=71.25n
.meas tran i_ref_low_idle avg i(Vs_ref_low) from=31.25n to=71.25n
.meas tran i_ref_asleep_idle avg i(Vs_ref_asleep) from=31.25n to=71.25n
.meas tran i_ref_high_idle avg i(Vs_ref_high) from=31.25n to=71.25n
.meas tran i_ref_toggle_idle avg i(Vs_ref_toggle) from=31.25n to=71.25n
.meas tran i_asleep_d0_idle_vdd avg i(Vs_asleep_d0) from=31.25n to=71.25n
.meas tran i_asleep_d0_idle_clk avg i(Vs_asleep_d0_clk) from=31.25n to=71.25n
.meas tran i_asleep_d0_idle_d avg i(Vs_asleep_d0_d) from=31.25n to=71.25n
.meas tran i_asleep_d0_idle_sleep avg i(Vs_asleep_d0_sleep) from=31.25n to=71.25n
.meas tran i_awake_d0_idle_vdd avg i(Vs_awake_d0) from=31.25n to=71.25n
.meas tran i_awake_d0_idle_clk avg i(Vs_awake_d0_clk) from=31.25n to=71.25n
.meas tran i_awake_d0_idle_d avg i(Vs_awake_d0_d) from=31.25n to=71.25n
.meas tran i_awake_d0_idle_sleep avg i(Vs_awake_d0_sleep) from=31.25n to=71.25n
.meas tran i_dfrbp_d0_idle_vdd avg i(Vs_dfrbp_d0) from=31.25n to=71.25n
.meas tran i_dfrbp_d0_idle_clk avg i(Vs_dfrbp_d0_clk) from=31.25n to=71.25n
.meas tran i_dfrbp_d0_idle_d avg i(Vs_dfrbp_d0_d) from=31.25n to=71.25n
.meas tran i_dfrbp_d0_idle_reset_b avg i(Vs_dfrbp_d0_reset_b) from=31.25n to=71.25n
.meas tran i_asleep_d1_idle_vdd avg i(Vs_asleep_d1) from=31.25n to=71.25n
.meas tran i_asleep_d1_idle_clk avg i(Vs_asleep_d1_clk) from=31.25n to=71.25n
.meas tran i_asleep_d1_idle_d avg i(Vs_asleep_d1_d) from=31.25n to=71.25n
.meas tran i_asleep_d1_idle_sleep avg i(Vs_asleep_d1_sleep) from=31.25n to=71.25n
.meas tran i_awake_d1_idle_vdd avg i(Vs_awake_d1) from=31.25n to=71.25n
.meas tran i_awake_d1_idle_clk avg i(Vs_awake_d1_clk) from=31.25n to=71.25n
.meas tran i_awake_d1_idle_d avg i(Vs_awake_d1_d) from=31.25n to=71.25n
.meas tran i_awake_d1_idle_sleep avg i(Vs_awake_d1_sleep) from=31.25n to=71.25n
.meas tran i_dfrbp_d1_idle_vdd avg i(Vs_dfrbp_d1) from=31.25n to=71.25n
.meas tran i_dfrbp_d1_idle_clk avg i(Vs_dfrbp_d1_clk) from=31.25n to=71.25n
.meas tran i_dfrbp_d1_idle_d avg i(Vs_dfrbp_d1_d) from=31.25n to=71.25n
.meas tran i_dfrbp_d1_idle_reset_b avg i(Vs_dfrbp_d1_reset_b) from=31.25n to=71.25n
.meas tran i_asleep_toggle_idle_vdd avg i(Vs_asleep_toggle) from=31.25n to=71.25n
.meas tran i_asleep_toggle_idle_clk avg i(Vs_asleep_toggle_clk) from=31.25n to=71.25n
.meas tran i_asleep_toggle_idle_d avg i(Vs_asleep_toggle_d) from=31.25n to=71.25n
.meas tran i_asleep_toggle_idle_sleep avg i(Vs_asleep_toggle_sleep) from=31.25n to=71.25n
.meas tran i_awake_toggle_idle_vdd avg i(Vs_awake_toggle) from=31.25n to=71.25n
.meas tran i_awake_toggle_idle_clk avg i(Vs_awake_toggle_clk) from=31.25n to=71.25n
.meas tran i_awake_toggle_idle_d avg i(Vs_awake_toggle_d) from=31.25n to=71.25n
.meas tran i_awake_toggle_idle_sleep avg i(Vs_awake_toggle_sleep) from=31.25n to=71.25n
.meas tran i_dfrbp_toggle_idle_vdd avg i(Vs_dfrbp_toggle) from=31.25n to=71.25n
.meas tran i_dfrbp_toggle_idle_clk avg i(Vs_dfrbp_toggle_clk) from=31.25n to=71.25n
.meas tran i_dfrbp_toggle_idle_d avg i(Vs_dfrbp_toggle_d) from=31.25n to=71.25n
.meas tran i_dfrbp_toggle_idle_reset_b avg i(Vs_dfrbp_toggle_reset_b) from=31.25n to=71.25n

* stored bits
.meas tran q_asleep_d0_idle find v(q_asleep_d0) at=69.375n
.meas tran q_awake_d0_idle find v(q_awake_d0) at=69.375n
.meas tran q_dfrbp_d0_idle find v(q_dfrbp_d0) at=74.375n
.meas tran q_asleep_d1_idle find v(q_asleep_d1) at=69.375n
.meas tran q_awake_d1_idle find v(q_awake_d1) at=69.375n
.meas tran q_dfrbp_d1_idle find v(q_dfrbp_d1) at=74.375n
.meas tran q_asleep_toggle_idle find v(q_asleep_toggle) at=69.375n
.meas tran q_awake_toggle_idle find v(q_awake_toggle) at=69.375n
.meas tran q_dfrbp_toggle_idle find v(q_dfrbp_toggle) at=74.375n

.control
set num_threads=1
.endc

.end
