activity bench, written by python3 -m anquo.benches from benches/power/activity.patterns; do not edit

* Inputs ramp in 166.7 ps from rail to rail, 100 ps from 20 to 80 %
VSS vss 0 0

* stimulus
Vclk w_clk 0 PWL(0n 0 5n 0 5.1667n {vdd} 10n {vdd} 10.1667n 0 15n 0
+ 15.1667n {vdd} 20n {vdd} 20.1667n 0 25n 0 25.1667n {vdd} 30n {vdd}
+ 30.1667n 0 35n 0 35.1667n {vdd} 40n {vdd} 40.1667n 0 45n 0
+ 45.1667n {vdd} 50n {vdd} 50.1667n 0 55n 0 55.1667n {vdd} 60n {vdd}
+ 60.1667n 0 65n 0 65.1667n {vdd} 70n {vdd} 70.1667n 0 75n 0
+ 75.1667n {vdd} 80n {vdd} 80.1667n 0 85n 0 85.1667n {vdd} 90n {vdd}
+ 90.1667n 0 95n 0 95.1667n {vdd} 100n {vdd} 100.1667n 0 105n 0
+ 105.1667n {vdd} 110n {vdd} 110.1667n 0 115n 0 115.1667n {vdd} 120n {vdd}
+ 120.1667n 0 125n 0 125.1667n {vdd} 130n {vdd} 130.1667n 0 135n 0
+ 135.1667n {vdd} 140n {vdd} 140.1667n 0 145n 0 145.1667n {vdd} 150n {vdd}
+ 150.1667n 0 155n 0 155.1667n {vdd} 160n {vdd} 160.1667n 0 165n 0
+ 165.1667n {vdd} 170n {vdd} 170.1667n 0 175n 0 175.1667n {vdd} 180n {vdd}
+ 180.1667n 0 185n 0 185.1667n {vdd} 186.25n {vdd} 186.4167n 0 187.5n 0
+ 187.6667n {vdd} 188.75n {vdd} 188.9167n 0 190n 0 190.1667n {vdd} 191.25n {vdd}
+ 191.4167n 0 192.5n 0 192.6667n {vdd} 193.75n {vdd} 193.9167n 0 195n 0
+ 195.1667n {vdd} 196.25n {vdd} 196.4167n 0 197.5n 0 197.6667n {vdd} 198.75n {vdd}
+ 198.9167n 0 200n 0 200.1667n {vdd} 201.25n {vdd} 201.4167n 0 202.5n 0
+ 202.6667n {vdd} 203.75n {vdd} 203.9167n 0 205n 0 205.1667n {vdd} 206.25n {vdd}
+ 206.4167n 0 207.5n 0 207.6667n {vdd} 208.75n {vdd} 208.9167n 0 210n 0
+ 210.1667n {vdd} 211.25n {vdd} 211.4167n 0 212.5n 0 212.6667n {vdd} 213.75n {vdd}
+ 213.9167n 0 215n 0 215.1667n {vdd} 216.25n {vdd} 216.4167n 0 217.5n 0
+ 217.6667n {vdd} 218.75n {vdd} 218.9167n 0 220n 0 220.1667n {vdd} 221.25n {vdd}
+ 221.4167n 0 222.5n 0 222.6667n {vdd} 223.75n {vdd} 223.9167n 0 225n 0
+ 225.1667n {vdd} 226.25n {vdd} 226.4167n 0 227.5n 0 227.6667n {vdd} 228.75n {vdd}
+ 228.9167n 0 230n 0 230.1667n {vdd} 230.5n {vdd} 230.6667n 0 231n 0
+ 231.1667n {vdd} 231.5n {vdd} 231.6667n 0 232n 0 232.1667n {vdd} 232.5n {vdd}
+ 232.6667n 0 233n 0 233.1667n {vdd} 233.5n {vdd} 233.6667n 0 234n 0
+ 234.1667n {vdd} 234.5n {vdd} 234.6667n 0 235n 0 235.1667n {vdd} 235.5n {vdd}
+ 235.6667n 0 236n 0 236.1667n {vdd} 236.5n {vdd} 236.6667n 0 237n 0
+ 237.1667n {vdd} 237.5n {vdd} 237.6667n 0 238n 0 238.1667n {vdd} 238.5n {vdd}
+ 238.6667n 0 239n 0 239.1667n {vdd} 239.5n {vdd} 239.6667n 0 240n 0
+ 240.1667n {vdd} 240.5n {vdd} 240.6667n 0 241n 0 241.1667n {vdd} 241.5n {vdd}
+ 241.6667n 0 242n 0 242.1667n {vdd} 242.5n {vdd} 242.6667n 0 243n 0
+ 243.1667n {vdd} 243.5n {vdd} 243.6667n 0 244n 0 244.1667n {vdd} 244.5n {vdd}
+ 244.6667n 0 245n 0 245.1667n {vdd} 245.5n {vdd} 245.6667n 0 246n 0
+ 246.1667n {vdd} 246.5n {vdd} 246.6667n 0 247n 0 247.1667n {vdd} 247.5n {vdd}
+ 247.6667n 0)
Vd_p1 w_d_p1 0 PWL(0n 0 22.5n 0 22.6667n {vdd} 32.5n {vdd} 32.6667n 0 189.375n 0
+ 189.5417n {vdd} 191.875n {vdd} 192.0417n 0 231.75n 0 231.9167n {vdd} 232.75n {vdd}
+ 232.9167n 0)
Vhigh w_high 0 {vdd}
Vlow w_low 0 0
Vsleep_p1 w_sleep_p1 0 PWL(0n 0 17.5n 0 17.6667n {vdd} 27.5n {vdd} 27.6667n 0 47.5n 0
+ 47.6667n {vdd} 185.625n {vdd} 185.7917n 0 188.125n 0 188.2917n {vdd} 190.625n {vdd}
+ 190.7917n 0 195.625n 0 195.7917n {vdd} 230.25n {vdd} 230.4167n 0 231.25n 0
+ 231.4167n {vdd} 232.25n {vdd} 232.4167n 0 234.25n 0 234.4167n {vdd})
Vd_p2 w_d_p2 0 {vdd}
Vsleep_p2 w_sleep_p2 0 PWL(0n 0 17.5n 0 17.6667n {vdd} 185.625n {vdd} 185.7917n 0 188.125n 0
+ 188.2917n {vdd} 230.25n {vdd} 230.4167n 0 231.25n 0 231.4167n {vdd})
Vd_p3 w_d_p3 0 0
Vsleep_p3 w_sleep_p3 0 PWL(0n 0 17.5n 0 17.6667n {vdd} 185.625n {vdd} 185.7917n 0 188.125n 0
+ 188.2917n {vdd} 230.25n {vdd} 230.4167n 0 231.25n 0 231.4167n {vdd})
Vd_p4 w_d_p4 0 PWL(0n 0 12.5n 0 12.6667n {vdd} 52.5n {vdd} 52.6667n 0 62.5n 0
+ 62.6667n {vdd} 72.5n {vdd} 72.6667n 0 82.5n 0 82.6667n {vdd} 102.5n {vdd}
+ 102.6667n 0 122.5n 0 122.6667n {vdd} 132.5n {vdd} 132.6667n 0 172.5n 0
+ 172.6667n {vdd} 184.375n {vdd} 184.5417n 0 186.875n 0 187.0417n {vdd} 196.875n {vdd}
+ 197.0417n 0 199.375n 0 199.5417n {vdd} 201.875n {vdd} 202.0417n 0 204.375n 0
+ 204.5417n {vdd} 209.375n {vdd} 209.5417n 0 214.375n 0 214.5417n {vdd} 216.875n {vdd}
+ 217.0417n 0 226.875n 0 227.0417n {vdd} 229.75n {vdd} 229.9167n 0 230.75n 0
+ 230.9167n {vdd} 234.75n {vdd} 234.9167n 0 235.75n 0 235.9167n {vdd} 236.75n {vdd}
+ 236.9167n 0 237.75n 0 237.9167n {vdd} 239.75n {vdd} 239.9167n 0 241.75n 0
+ 241.9167n {vdd} 242.75n {vdd} 242.9167n 0 246.75n 0 246.9167n {vdd})
Vsleep_p4 w_sleep_p4 0 PWL(0n 0 27.5n 0 27.6667n {vdd} 57.5n {vdd} 57.6667n 0 97.5n 0
+ 97.6667n {vdd} 107.5n {vdd} 107.6667n 0 117.5n 0 117.6667n {vdd} 127.5n {vdd}
+ 127.6667n 0 147.5n 0 147.6667n {vdd} 177.5n {vdd} 177.6667n 0 190.625n 0
+ 190.7917n {vdd} 198.125n {vdd} 198.2917n 0 208.125n 0 208.2917n {vdd} 210.625n {vdd}
+ 210.7917n 0 213.125n 0 213.2917n {vdd} 215.625n {vdd} 215.7917n 0 220.625n 0
+ 220.7917n {vdd} 228.125n {vdd} 228.2917n 0 232.25n 0 232.4167n {vdd} 235.25n {vdd}
+ 235.4167n 0 239.25n 0 239.4167n {vdd} 240.25n {vdd} 240.4167n 0 241.25n 0
+ 241.4167n {vdd} 242.25n {vdd} 242.4167n 0 244.25n 0 244.4167n {vdd} 247.25n {vdd}
+ 247.4167n 0)
Vd_p5 w_d_p5 0 PWL(0n 0 12.5n 0 12.6667n {vdd} 22.5n {vdd} 22.6667n 0 32.5n 0
+ 32.6667n {vdd} 42.5n {vdd} 42.6667n 0 52.5n 0 52.6667n {vdd} 62.5n {vdd}
+ 62.6667n 0 72.5n 0 72.6667n {vdd} 82.5n {vdd} 82.6667n 0 92.5n 0
+ 92.6667n {vdd} 102.5n {vdd} 102.6667n 0 112.5n 0 112.6667n {vdd} 122.5n {vdd}
+ 122.6667n 0 132.5n 0 132.6667n {vdd} 142.5n {vdd} 142.6667n 0 152.5n 0
+ 152.6667n {vdd} 162.5n {vdd} 162.6667n 0 172.5n 0 172.6667n {vdd} 184.375n {vdd}
+ 184.5417n 0 186.875n 0 187.0417n {vdd} 189.375n {vdd} 189.5417n 0 191.875n 0
+ 192.0417n {vdd} 194.375n {vdd} 194.5417n 0 196.875n 0 197.0417n {vdd} 199.375n {vdd}
+ 199.5417n 0 201.875n 0 202.0417n {vdd} 204.375n {vdd} 204.5417n 0 206.875n 0
+ 207.0417n {vdd} 209.375n {vdd} 209.5417n 0 211.875n 0 212.0417n {vdd} 214.375n {vdd}
+ 214.5417n 0 216.875n 0 217.0417n {vdd} 219.375n {vdd} 219.5417n 0 221.875n 0
+ 222.0417n {vdd} 224.375n {vdd} 224.5417n 0 226.875n 0 227.0417n {vdd} 229.75n {vdd}
+ 229.9167n 0 230.75n 0 230.9167n {vdd} 231.75n {vdd} 231.9167n 0 232.75n 0
+ 232.9167n {vdd} 233.75n {vdd} 233.9167n 0 234.75n 0 234.9167n {vdd} 235.75n {vdd}
+ 235.9167n 0 236.75n 0 236.9167n {vdd} 237.75n {vdd} 237.9167n 0 238.75n 0
+ 238.9167n {vdd} 239.75n {vdd} 239.9167n 0 240.75n 0 240.9167n {vdd} 241.75n {vdd}
+ 241.9167n 0 242.75n 0 242.9167n {vdd} 243.75n {vdd} 243.9167n 0 244.75n 0
+ 244.9167n {vdd} 245.75n {vdd} 245.9167n 0 246.75n 0 246.9167n {vdd})
Vsleep_p5 w_sleep_p5 0 0

* unloaded sg13g2_buf_2 drivers, one a waveform, each on its own supply
Vs_ref_clk s_ref_clk 0 {vdd}
Xref_clk ref_clk w_clk s_ref_clk vss sg13g2_buf_2
Vs_ref_d_p1 s_ref_d_p1 0 {vdd}
Xref_d_p1 ref_d_p1 w_d_p1 s_ref_d_p1 vss sg13g2_buf_2
Vs_ref_high s_ref_high 0 {vdd}
Xref_high ref_high w_high s_ref_high vss sg13g2_buf_2
Vs_ref_low s_ref_low 0 {vdd}
Xref_low ref_low w_low s_ref_low vss sg13g2_buf_2
Vs_ref_sleep_p1 s_ref_sleep_p1 0 {vdd}
Xref_sleep_p1 ref_sleep_p1 w_sleep_p1 s_ref_sleep_p1 vss sg13g2_buf_2
Vs_ref_d_p2 s_ref_d_p2 0 {vdd}
Xref_d_p2 ref_d_p2 w_d_p2 s_ref_d_p2 vss sg13g2_buf_2
Vs_ref_sleep_p2 s_ref_sleep_p2 0 {vdd}
Xref_sleep_p2 ref_sleep_p2 w_sleep_p2 s_ref_sleep_p2 vss sg13g2_buf_2
Vs_ref_d_p3 s_ref_d_p3 0 {vdd}
Xref_d_p3 ref_d_p3 w_d_p3 s_ref_d_p3 vss sg13g2_buf_2
Vs_ref_sleep_p3 s_ref_sleep_p3 0 {vdd}
Xref_sleep_p3 ref_sleep_p3 w_sleep_p3 s_ref_sleep_p3 vss sg13g2_buf_2
Vs_ref_d_p4 s_ref_d_p4 0 {vdd}
Xref_d_p4 ref_d_p4 w_d_p4 s_ref_d_p4 vss sg13g2_buf_2
Vs_ref_sleep_p4 s_ref_sleep_p4 0 {vdd}
Xref_sleep_p4 ref_sleep_p4 w_sleep_p4 s_ref_sleep_p4 vss sg13g2_buf_2
Vs_ref_d_p5 s_ref_d_p5 0 {vdd}
Xref_d_p5 ref_d_p5 w_d_p5 s_ref_d_p5 vss sg13g2_buf_2
Vs_ref_sleep_p5 s_ref_sleep_p5 0 {vdd}
Xref_sleep_p5 ref_sleep_p5 w_sleep_p5 s_ref_sleep_p5 vss sg13g2_buf_2

* sg13g2_dfrbp_1 as dfrbp_p1
Vs_dfrbp_p1 s_dfrbp_p1 0 {vdd}
Vs_dfrbp_p1_clk s_dfrbp_p1_clk 0 {vdd}
Xdfrbp_p1_clk dfrbp_p1_clk w_clk s_dfrbp_p1_clk vss sg13g2_buf_2
Vs_dfrbp_p1_d s_dfrbp_p1_d 0 {vdd}
Xdfrbp_p1_d dfrbp_p1_d w_d_p1 s_dfrbp_p1_d vss sg13g2_buf_2
Vs_dfrbp_p1_reset_b s_dfrbp_p1_reset_b 0 {vdd}
Xdfrbp_p1_reset_b dfrbp_p1_reset_b w_high s_dfrbp_p1_reset_b vss sg13g2_buf_2
Xdfrbp_p1 q_dfrbp_p1 dfrbp_p1_q_n_open dfrbp_p1_clk dfrbp_p1_d dfrbp_p1_reset_b s_dfrbp_p1 vss sg13g2_dfrbp_1
Cdfrbp_p1 q_dfrbp_p1 0 10f

* ANQ_TGFF_1 as tgff_1_p1
Vs_tgff_1_p1 s_tgff_1_p1 0 {vdd}
Vs_tgff_1_p1_clk s_tgff_1_p1_clk 0 {vdd}
Xtgff_1_p1_clk tgff_1_p1_clk w_clk s_tgff_1_p1_clk vss sg13g2_buf_2
Vs_tgff_1_p1_d s_tgff_1_p1_d 0 {vdd}
Xtgff_1_p1_d tgff_1_p1_d w_d_p1 s_tgff_1_p1_d vss sg13g2_buf_2
Xtgff_1_p1 tgff_1_p1_clk tgff_1_p1_d q_tgff_1_p1 s_tgff_1_p1 vss ANQ_TGFF_1
Ctgff_1_p1 q_tgff_1_p1 0 10f

* ANQ_GDFF_1 as gdff_1_awake_p1
Vs_gdff_1_awake_p1 s_gdff_1_awake_p1 0 {vdd}
Vs_gdff_1_awake_p1_clk s_gdff_1_awake_p1_clk 0 {vdd}
Xgdff_1_awake_p1_clk gdff_1_awake_p1_clk w_clk s_gdff_1_awake_p1_clk vss sg13g2_buf_2
Vs_gdff_1_awake_p1_d s_gdff_1_awake_p1_d 0 {vdd}
Xgdff_1_awake_p1_d gdff_1_awake_p1_d w_d_p1 s_gdff_1_awake_p1_d vss sg13g2_buf_2
Vs_gdff_1_awake_p1_sleep s_gdff_1_awake_p1_sleep 0 {vdd}
Xgdff_1_awake_p1_sleep gdff_1_awake_p1_sleep w_low s_gdff_1_awake_p1_sleep vss sg13g2_buf_2
Xgdff_1_awake_p1 gdff_1_awake_p1_clk gdff_1_awake_p1_d gdff_1_awake_p1_sleep q_gdff_1_awake_p1 s_gdff_1_awake_p1 vss ANQ_GDFF_1
Cgdff_1_awake_p1 q_gdff_1_awake_p1 0 10f

* ANQ_GDFF_1 as gdff_1_p1
Vs_gdff_1_p1 s_gdff_1_p1 0 {vdd}
Vs_gdff_1_p1_clk s_gdff_1_p1_clk 0 {vdd}
Xgdff_1_p1_clk gdff_1_p1_clk w_clk s_gdff_1_p1_clk vss sg13g2_buf_2
Vs_gdff_1_p1_d s_gdff_1_p1_d 0 {vdd}
Xgdff_1_p1_d gdff_1_p1_d w_d_p1 s_gdff_1_p1_d vss sg13g2_buf_2
Vs_gdff_1_p1_sleep s_gdff_1_p1_sleep 0 {vdd}
Xgdff_1_p1_sleep gdff_1_p1_sleep w_sleep_p1 s_gdff_1_p1_sleep vss sg13g2_buf_2
Xgdff_1_p1 gdff_1_p1_clk gdff_1_p1_d gdff_1_p1_sleep q_gdff_1_p1 s_gdff_1_p1 vss ANQ_GDFF_1
Cgdff_1_p1 q_gdff_1_p1 0 10f

* sg13g2_dfrbp_1 as dfrbp_p2
Vs_dfrbp_p2 s_dfrbp_p2 0 {vdd}
Vs_dfrbp_p2_clk s_dfrbp_p2_clk 0 {vdd}
Xdfrbp_p2_clk dfrbp_p2_clk w_clk s_dfrbp_p2_clk vss sg13g2_buf_2
Vs_dfrbp_p2_d s_dfrbp_p2_d 0 {vdd}
Xdfrbp_p2_d dfrbp_p2_d w_d_p2 s_dfrbp_p2_d vss sg13g2_buf_2
Vs_dfrbp_p2_reset_b s_dfrbp_p2_reset_b 0 {vdd}
Xdfrbp_p2_reset_b dfrbp_p2_reset_b w_high s_dfrbp_p2_reset_b vss sg13g2_buf_2
Xdfrbp_p2 q_dfrbp_p2 dfrbp_p2_q_n_open dfrbp_p2_clk dfrbp_p2_d dfrbp_p2_reset_b s_dfrbp_p2 vss sg13g2_dfrbp_1
Cdfrbp_p2 q_dfrbp_p2 0 10f

* ANQ_TGFF_1 as tgff_1_p2
Vs_tgff_1_p2 s_tgff_1_p2 0 {vdd}
Vs_tgff_1_p2_clk s_tgff_1_p2_clk 0 {vdd}
Xtgff_1_p2_clk tgff_1_p2_clk w_clk s_tgff_1_p2_clk vss sg13g2_buf_2
Vs_tgff_1_p2_d s_tgff_1_p2_d 0 {vdd}
Xtgff_1_p2_d tgff_1_p2_d w_d_p2 s_tgff_1_p2_d vss sg13g2_buf_2
Xtgff_1_p2 tgff_1_p2_clk tgff_1_p2_d q_tgff_1_p2 s_tgff_1_p2 vss ANQ_TGFF_1
Ctgff_1_p2 q_tgff_1_p2 0 10f

* ANQ_GDFF_1 as gdff_1_awake_p2
Vs_gdff_1_awake_p2 s_gdff_1_awake_p2 0 {vdd}
Vs_gdff_1_awake_p2_clk s_gdff_1_awake_p2_clk 0 {vdd}
Xgdff_1_awake_p2_clk gdff_1_awake_p2_clk w_clk s_gdff_1_awake_p2_clk vss sg13g2_buf_2
Vs_gdff_1_awake_p2_d s_gdff_1_awake_p2_d 0 {vdd}
Xgdff_1_awake_p2_d gdff_1_awake_p2_d w_d_p2 s_gdff_1_awake_p2_d vss sg13g2_buf_2
Vs_gdff_1_awake_p2_sleep s_gdff_1_awake_p2_sleep 0 {vdd}
Xgdff_1_awake_p2_sleep gdff_1_awake_p2_sleep w_low s_gdff_1_awake_p2_sleep vss sg13g2_buf_2
Xgdff_1_awake_p2 gdff_1_awake_p2_clk gdff_1_awake_p2_d gdff_1_awake_p2_sleep q_gdff_1_awake_p2 s_gdff_1_awake_p2 vss ANQ_GDFF_1
Cgdff_1_awake_p2 q_gdff_1_awake_p2 0 10f

* ANQ_GDFF_1 as gdff_1_p2
Vs_gdff_1_p2 s_gdff_1_p2 0 {vdd}
Vs_gdff_1_p2_clk s_gdff_1_p2_clk 0 {vdd}
Xgdff_1_p2_clk gdff_1_p2_clk w_clk s_gdff_1_p2_clk vss sg13g2_buf_2
Vs_gdff_1_p2_d s_gdff_1_p2_d 0 {vdd}
Xgdff_1_p2_d gdff_1_p2_d w_d_p2 s_gdff_1_p2_d vss sg13g2_buf_2
Vs_gdff_1_p2_sleep s_gdff_1_p2_sleep 0 {vdd}
Xgdff_1_p2_sleep gdff_1_p2_sleep w_sleep_p2 s_gdff_1_p2_sleep vss sg13g2_buf_2
Xgdff_1_p2 gdff_1_p2_clk gdff_1_p2_d gdff_1_p2_sleep q_gdff_1_p2 s_gdff_1_p2 vss ANQ_GDFF_1
Cgdff_1_p2 q_gdff_1_p2 0 10f

* sg13g2_dfrbp_1 as dfrbp_p3
Vs_dfrbp_p3 s_dfrbp_p3 0 {vdd}
Vs_dfrbp_p3_clk s_dfrbp_p3_clk 0 {vdd}
Xdfrbp_p3_clk dfrbp_p3_clk w_clk s_dfrbp_p3_clk vss sg13g2_buf_2
Vs_dfrbp_p3_d s_dfrbp_p3_d 0 {vdd}
Xdfrbp_p3_d dfrbp_p3_d w_d_p3 s_dfrbp_p3_d vss sg13g2_buf_2
Vs_dfrbp_p3_reset_b s_dfrbp_p3_reset_b 0 {vdd}
Xdfrbp_p3_reset_b dfrbp_p3_reset_b w_high s_dfrbp_p3_reset_b vss sg13g2_buf_2
Xdfrbp_p3 q_dfrbp_p3 dfrbp_p3_q_n_open dfrbp_p3_clk dfrbp_p3_d dfrbp_p3_reset_b s_dfrbp_p3 vss sg13g2_dfrbp_1
Cdfrbp_p3 q_dfrbp_p3 0 10f

* ANQ_TGFF_1 as tgff_1_p3
Vs_tgff_1_p3 s_tgff_1_p3 0 {vdd}
Vs_tgff_1_p3_clk s_tgff_1_p3_clk 0 {vdd}
Xtgff_1_p3_clk tgff_1_p3_clk w_clk s_tgff_1_p3_clk vss sg13g2_buf_2
Vs_tgff_1_p3_d s_tgff_1_p3_d 0 {vdd}
Xtgff_1_p3_d tgff_1_p3_d w_d_p3 s_tgff_1_p3_d vss sg13g2_buf_2
Xtgff_1_p3 tgff_1_p3_clk tgff_1_p3_d q_tgff_1_p3 s_tgff_1_p3 vss ANQ_TGFF_1
Ctgff_1_p3 q_tgff_1_p3 0 10f

* ANQ_GDFF_1 as gdff_1_awake_p3
Vs_gdff_1_awake_p3 s_gdff_1_awake_p3 0 {vdd}
Vs_gdff_1_awake_p3_clk s_gdff_1_awake_p3_clk 0 {vdd}
Xgdff_1_awake_p3_clk gdff_1_awake_p3_clk w_clk s_gdff_1_awake_p3_clk vss sg13g2_buf_2
Vs_gdff_1_awake_p3_d s_gdff_1_awake_p3_d 0 {vdd}
Xgdff_1_awake_p3_d gdff_1_awake_p3_d w_d_p3 s_gdff_1_awake_p3_d vss sg13g2_buf_2
Vs_gdff_1_awake_p3_sleep s_gdff_1_awake_p3_sleep 0 {vdd}
Xgdff_1_awake_p3_sleep gdff_1_awake_p3_sleep w_low s_gdff_1_awake_p3_sleep vss sg13g2_buf_2
Xgdff_1_awake_p3 gdff_1_awake_p3_clk gdff_1_awake_p3_d gdff_1_awake_p3_sleep q_gdff_1_awake_p3 s_gdff_1_awake_p3 vss ANQ_GDFF_1
Cgdff_1_awake_p3 q_gdff_1_awake_p3 0 10f

* ANQ_GDFF_1 as gdff_1_p3
Vs_gdff_1_p3 s_gdff_1_p3 0 {vdd}
Vs_gdff_1_p3_clk s_gdff_1_p3_clk 0 {vdd}
Xgdff_1_p3_clk gdff_1_p3_clk w_clk s_gdff_1_p3_clk vss sg13g2_buf_2
Vs_gdff_1_p3_d s_gdff_1_p3_d 0 {vdd}
Xgdff_1_p3_d gdff_1_p3_d w_d_p3 s_gdff_1_p3_d vss sg13g2_buf_2
Vs_gdff_1_p3_sleep s_gdff_1_p3_sleep 0 {vdd}
Xgdff_1_p3_sleep gdff_1_p3_sleep w_sleep_p3 s_gdff_1_p3_sleep vss sg13g2_buf_2
Xgdff_1_p3 gdff_1_p3_clk gdff_1_p3_d gdff_1_p3_sleep q_gdff_1_p3 s_gdff_1_p3 vss ANQ_GDFF_1
Cgdff_1_p3 q_gdff_1_p3 0 10f

* sg13g2_dfrbp_1 as dfrbp_p4
Vs_dfrbp_p4 s_dfrbp_p4 0 {vdd}
Vs_dfrbp_p4_clk s_dfrbp_p4_clk 0 {vdd}
Xdfrbp_p4_clk dfrbp_p4_clk w_clk s_dfrbp_p4_clk vss sg13g2_buf_2
Vs_dfrbp_p4_d s_dfrbp_p4_d 0 {vdd}
Xdfrbp_p4_d dfrbp_p4_d w_d_p4 s_dfrbp_p4_d vss sg13g2_buf_2
Vs_dfrbp_p4_reset_b s_dfrbp_p4_reset_b 0 {vdd}
Xdfrbp_p4_reset_b dfrbp_p4_reset_b w_high s_dfrbp_p4_reset_b vss sg13g2_buf_2
Xdfrbp_p4 q_dfrbp_p4 dfrbp_p4_q_n_open dfrbp_p4_clk dfrbp_p4_d dfrbp_p4_reset_b s_dfrbp_p4 vss sg13g2_dfrbp_1
Cdfrbp_p4 q_dfrbp_p4 0 10f

* ANQ_TGFF_1 as tgff_1_p4
Vs_tgff_1_p4 s_tgff_1_p4 0 {vdd}
Vs_tgff_1_p4_clk s_tgff_1_p4_clk 0 {vdd}
Xtgff_1_p4_clk tgff_1_p4_clk w_clk s_tgff_1_p4_clk vss sg13g2_buf_2
Vs_tgff_1_p4_d s_tgff_1_p4_d 0 {vdd}
Xtgff_1_p4_d tgff_1_p4_d w_d_p4 s_tgff_1_p4_d vss sg13g2_buf_2
Xtgff_1_p4 tgff_1_p4_clk tgff_1_p4_d q_tgff_1_p4 s_tgff_1_p4 vss ANQ_TGFF_1
Ctgff_1_p4 q_tgff_1_p4 0 10f

* ANQ_GDFF_1 as gdff_1_awake_p4
Vs_gdff_1_awake_p4 s_gdff_1_awake_p4 0 {vdd}
Vs_gdff_1_awake_p4_clk s_gdff_1_awake_p4_clk 0 {vdd}
Xgdff_1_awake_p4_clk gdff_1_awake_p4_clk w_clk s_gdff_1_awake_p4_clk vss sg13g2_buf_2
Vs_gdff_1_awake_p4_d s_gdff_1_awake_p4_d 0 {vdd}
Xgdff_1_awake_p4_d gdff_1_awake_p4_d w_d_p4 s_gdff_1_awake_p4_d vss sg13g2_buf_2
Vs_gdff_1_awake_p4_sleep s_gdff_1_awake_p4_sleep 0 {vdd}
Xgdff_1_awake_p4_sleep gdff_1_awake_p4_sleep w_low s_gdff_1_awake_p4_sleep vss sg13g2_buf_2
Xgdff_1_awake_p4 gdff_1_awake_p4_clk gdff_1_awake_p4_d gdff_1_awake_p4_sleep q_gdff_1_awake_p4 s_gdff_1_awake_p4 vss ANQ_GDFF_1
Cgdff_1_awake_p4 q_gdff_1_awake_p4 0 10f

* ANQ_GDFF_1 as gdff_1_p4
Vs_gdff_1_p4 s_gdff_1_p4 0 {vdd}
Vs_gdff_1_p4_clk s_gdff_1_p4_clk 0 {vdd}
Xgdff_1_p4_clk gdff_1_p4_clk w_clk s_gdff_1_p4_clk vss sg13g2_buf_2
Vs_gdff_1_p4_d s_gdff_1_p4_d 0 {vdd}
Xgdff_1_p4_d gdff_1_p4_d w_d_p4 s_gdff_1_p4_d vss sg13g2_buf_2
Vs_gdff_1_p4_sleep s_gdff_1_p4_sleep 0 {vdd}
Xgdff_1_p4_sleep gdff_1_p4_sleep w_sleep_p4 s_gdff_1_p4_sleep vss sg13g2_buf_2
Xgdff_1_p4 gdff_1_p4_clk gdff_1_p4_d gdff_1_p4_sleep q_gdff_1_p4 s_gdff_1_p4 vss ANQ_GDFF_1
Cgdff_1_p4 q_gdff_1_p4 0 10f

* sg13g2_dfrbp_1 as dfrbp_p5
Vs_dfrbp_p5 s_dfrbp_p5 0 {vdd}
Vs_dfrbp_p5_clk s_dfrbp_p5_clk 0 {vdd}
Xdfrbp_p5_clk dfrbp_p5_clk w_clk s_dfrbp_p5_clk vss sg13g2_buf_2
Vs_dfrbp_p5_d s_dfrbp_p5_d 0 {vdd}
Xdfrbp_p5_d dfrbp_p5_d w_d_p5 s_dfrbp_p5_d vss sg13g2_buf_2
Vs_dfrbp_p5_reset_b s_dfrbp_p5_reset_b 0 {vdd}
Xdfrbp_p5_reset_b dfrbp_p5_reset_b w_high s_dfrbp_p5_reset_b vss sg13g2_buf_2
Xdfrbp_p5 q_dfrbp_p5 dfrbp_p5_q_n_open dfrbp_p5_clk dfrbp_p5_d dfrbp_p5_reset_b s_dfrbp_p5 vss sg13g2_dfrbp_1
Cdfrbp_p5 q_dfrbp_p5 0 10f

* ANQ_TGFF_1 as tgff_1_p5
Vs_tgff_1_p5 s_tgff_1_p5 0 {vdd}
Vs_tgff_1_p5_clk s_tgff_1_p5_clk 0 {vdd}
Xtgff_1_p5_clk tgff_1_p5_clk w_clk s_tgff_1_p5_clk vss sg13g2_buf_2
Vs_tgff_1_p5_d s_tgff_1_p5_d 0 {vdd}
Xtgff_1_p5_d tgff_1_p5_d w_d_p5 s_tgff_1_p5_d vss sg13g2_buf_2
Xtgff_1_p5 tgff_1_p5_clk tgff_1_p5_d q_tgff_1_p5 s_tgff_1_p5 vss ANQ_TGFF_1
Ctgff_1_p5 q_tgff_1_p5 0 10f

* ANQ_GDFF_1 as gdff_1_awake_p5
Vs_gdff_1_awake_p5 s_gdff_1_awake_p5 0 {vdd}
Vs_gdff_1_awake_p5_clk s_gdff_1_awake_p5_clk 0 {vdd}
Xgdff_1_awake_p5_clk gdff_1_awake_p5_clk w_clk s_gdff_1_awake_p5_clk vss sg13g2_buf_2
Vs_gdff_1_awake_p5_d s_gdff_1_awake_p5_d 0 {vdd}
Xgdff_1_awake_p5_d gdff_1_awake_p5_d w_d_p5 s_gdff_1_awake_p5_d vss sg13g2_buf_2
Vs_gdff_1_awake_p5_sleep s_gdff_1_awake_p5_sleep 0 {vdd}
Xgdff_1_awake_p5_sleep gdff_1_awake_p5_sleep w_low s_gdff_1_awake_p5_sleep vss sg13g2_buf_2
Xgdff_1_awake_p5 gdff_1_awake_p5_clk gdff_1_awake_p5_d gdff_1_awake_p5_sleep q_gdff_1_awake_p5 s_gdff_1_awake_p5 vss ANQ_GDFF_1
Cgdff_1_awake_p5 q_gdff_1_awake_p5 0 10f

* ANQ_GDFF_1 as gdff_1_p5
Vs_gdff_1_p5 s_gdff_1_p5 0 {vdd}
Vs_gdff_1_p5_clk s_gdff_1_p5_clk 0 {vdd}
Xgdff_1_p5_clk gdff_1_p5_clk w_clk s_gdff_1_p5_clk vss sg13g2_buf_2
Vs_gdff_1_p5_d s_gdff_1_p5_d 0 {vdd}
Xgdff_1_p5_d gdff_1_p5_d w_d_p5 s_gdff_1_p5_d vss sg13g2_buf_2
Vs_gdff_1_p5_sleep s_gdff_1_p5_sleep 0 {vdd}
Xgdff_1_p5_sleep gdff_1_p5_sleep w_sleep_p5 s_gdff_1_p5_sleep vss sg13g2_buf_2
Xgdff_1_p5 gdff_1_p5_clk gdff_1_p5_d gdff_1_p5_sleep q_gdff_1_p5 s_gdff_1_p5 vss ANQ_GDFF_1
Cgdff_1_p5 q_gdff_1_p5 0 10f

.option trtol=1
.tran 10p 248n 0 50p

* mean supply currents over the 100mhz window, negative when drawn
.meas tran i_ref_clk_100mhz avg i(Vs_ref_clk) from=21.25n to=181.25n
.meas tran i_ref_d_p1_100mhz avg i(Vs_ref_d_p1) from=21.25n to=181.25n
.meas tran i_ref_high_100mhz avg i(Vs_ref_high) from=21.25n to=181.25n
.meas tran i_ref_low_100mhz avg i(Vs_ref_low) from=21.25n to=181.25n
.meas tran i_ref_sleep_p1_100mhz avg i(Vs_ref_sleep_p1) from=21.25n to=181.25n
.meas tran i_ref_d_p2_100mhz avg i(Vs_ref_d_p2) from=21.25n to=181.25n
.meas tran i_ref_sleep_p2_100mhz avg i(Vs_ref_sleep_p2) from=21.25n to=181.25n
.meas tran i_ref_d_p3_100mhz avg i(Vs_ref_d_p3) from=21.25n to=181.25n
.meas tran i_ref_sleep_p3_100mhz avg i(Vs_ref_sleep_p3) from=21.25n to=181.25n
.meas tran i_ref_d_p4_100mhz avg i(Vs_ref_d_p4) from=21.25n to=181.25n
.meas tran i_ref_sleep_p4_100mhz avg i(Vs_ref_sleep_p4) from=21.25n to=181.25n
.meas tran i_ref_d_p5_100mhz avg i(Vs_ref_d_p5) from=21.25n to=181.25n
.meas tran i_ref_sleep_p5_100mhz avg i(Vs_ref_sleep_p5) from=21.25n to=181.25n
.meas tran i_dfrbp_p1_100mhz_vdd avg i(Vs_dfrbp_p1) from=21.25n to=181.25n
.meas tran i_dfrbp_p1_100mhz_clk avg i(Vs_dfrbp_p1_clk) from=21.25n to=181.25n
.meas tran i_dfrbp_p1_100mhz_d avg i(Vs_dfrbp_p1_d) from=21.25n to=181.25n
.meas tran i_dfrbp_p1_100mhz_reset_b avg i(Vs_dfrbp_p1_reset_b) from=21.25n to=181.25n
.meas tran i_tgff_1_p1_100mhz_vdd avg i(Vs_tgff_1_p1) from=21.25n to=181.25n
.meas tran i_tgff_1_p1_100mhz_clk avg i(Vs_tgff_1_p1_clk) from=21.25n to=181.25n
.meas tran i_tgff_1_p1_100mhz_d avg i(Vs_tgff_1_p1_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p1_100mhz_vdd avg i(Vs_gdff_1_awake_p1) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p1_100mhz_clk avg i(Vs_gdff_1_awake_p1_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p1_100mhz_d avg i(Vs_gdff_1_awake_p1_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p1_100mhz_sleep avg i(Vs_gdff_1_awake_p1_sleep) from=21.25n to=181.25n
.meas tran i_gdff_1_p1_100mhz_vdd avg i(Vs_gdff_1_p1) from=21.25n to=181.25n
.meas tran i_gdff_1_p1_100mhz_clk avg i(Vs_gdff_1_p1_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_p1_100mhz_d avg i(Vs_gdff_1_p1_d) from=21.25n to=181.25n
.meas tran i_gdff_1_p1_100mhz_sleep avg i(Vs_gdff_1_p1_sleep) from=21.25n to=181.25n
.meas tran i_dfrbp_p2_100mhz_vdd avg i(Vs_dfrbp_p2) from=21.25n to=181.25n
.meas tran i_dfrbp_p2_100mhz_clk avg i(Vs_dfrbp_p2_clk) from=21.25n to=181.25n
.meas tran i_dfrbp_p2_100mhz_d avg i(Vs_dfrbp_p2_d) from=21.25n to=181.25n
.meas tran i_dfrbp_p2_100mhz_reset_b avg i(Vs_dfrbp_p2_reset_b) from=21.25n to=181.25n
.meas tran i_tgff_1_p2_100mhz_vdd avg i(Vs_tgff_1_p2) from=21.25n to=181.25n
.meas tran i_tgff_1_p2_100mhz_clk avg i(Vs_tgff_1_p2_clk) from=21.25n to=181.25n
.meas tran i_tgff_1_p2_100mhz_d avg i(Vs_tgff_1_p2_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p2_100mhz_vdd avg i(Vs_gdff_1_awake_p2) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p2_100mhz_clk avg i(Vs_gdff_1_awake_p2_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p2_100mhz_d avg i(Vs_gdff_1_awake_p2_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p2_100mhz_sleep avg i(Vs_gdff_1_awake_p2_sleep) from=21.25n to=181.25n
.meas tran i_gdff_1_p2_100mhz_vdd avg i(Vs_gdff_1_p2) from=21.25n to=181.25n
.meas tran i_gdff_1_p2_100mhz_clk avg i(Vs_gdff_1_p2_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_p2_100mhz_d avg i(Vs_gdff_1_p2_d) from=21.25n to=181.25n
.meas tran i_gdff_1_p2_100mhz_sleep avg i(Vs_gdff_1_p2_sleep) from=21.25n to=181.25n
.meas tran i_dfrbp_p3_100mhz_vdd avg i(Vs_dfrbp_p3) from=21.25n to=181.25n
.meas tran i_dfrbp_p3_100mhz_clk avg i(Vs_dfrbp_p3_clk) from=21.25n to=181.25n
.meas tran i_dfrbp_p3_100mhz_d avg i(Vs_dfrbp_p3_d) from=21.25n to=181.25n
.meas tran i_dfrbp_p3_100mhz_reset_b avg i(Vs_dfrbp_p3_reset_b) from=21.25n to=181.25n
.meas tran i_tgff_1_p3_100mhz_vdd avg i(Vs_tgff_1_p3) from=21.25n to=181.25n
.meas tran i_tgff_1_p3_100mhz_clk avg i(Vs_tgff_1_p3_clk) from=21.25n to=181.25n
.meas tran i_tgff_1_p3_100mhz_d avg i(Vs_tgff_1_p3_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p3_100mhz_vdd avg i(Vs_gdff_1_awake_p3) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p3_100mhz_clk avg i(Vs_gdff_1_awake_p3_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p3_100mhz_d avg i(Vs_gdff_1_awake_p3_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p3_100mhz_sleep avg i(Vs_gdff_1_awake_p3_sleep) from=21.25n to=181.25n
.meas tran i_gdff_1_p3_100mhz_vdd avg i(Vs_gdff_1_p3) from=21.25n to=181.25n
.meas tran i_gdff_1_p3_100mhz_clk avg i(Vs_gdff_1_p3_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_p3_100mhz_d avg i(Vs_gdff_1_p3_d) from=21.25n to=181.25n
.meas tran i_gdff_1_p3_100mhz_sleep avg i(Vs_gdff_1_p3_sleep) from=21.25n to=181.25n
.meas tran i_dfrbp_p4_100mhz_vdd avg i(Vs_dfrbp_p4) from=21.25n to=181.25n
.meas tran i_dfrbp_p4_100mhz_clk avg i(Vs_dfrbp_p4_clk) from=21.25n to=181.25n
.meas tran i_dfrbp_p4_100mhz_d avg i(Vs_dfrbp_p4_d) from=21.25n to=181.25n
.meas tran i_dfrbp_p4_100mhz_reset_b avg i(Vs_dfrbp_p4_reset_b) from=21.25n to=181.25n
.meas tran i_tgff_1_p4_100mhz_vdd avg i(Vs_tgff_1_p4) from=21.25n to=181.25n
.meas tran i_tgff_1_p4_100mhz_clk avg i(Vs_tgff_1_p4_clk) from=21.25n to=181.25n
.meas tran i_tgff_1_p4_100mhz_d avg i(Vs_tgff_1_p4_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p4_100mhz_vdd avg i(Vs_gdff_1_awake_p4) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p4_100mhz_clk avg i(Vs_gdff_1_awake_p4_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p4_100mhz_d avg i(Vs_gdff_1_awake_p4_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p4_100mhz_sleep avg i(Vs_gdff_1_awake_p4_sleep) from=21.25n to=181.25n
.meas tran i_gdff_1_p4_100mhz_vdd avg i(Vs_gdff_1_p4) from=21.25n to=181.25n
.meas tran i_gdff_1_p4_100mhz_clk avg i(Vs_gdff_1_p4_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_p4_100mhz_d avg i(Vs_gdff_1_p4_d) from=21.25n to=181.25n
.meas tran i_gdff_1_p4_100mhz_sleep avg i(Vs_gdff_1_p4_sleep) from=21.25n to=181.25n
.meas tran i_dfrbp_p5_100mhz_vdd avg i(Vs_dfrbp_p5) from=21.25n to=181.25n
.meas tran i_dfrbp_p5_100mhz_clk avg i(Vs_dfrbp_p5_clk) from=21.25n to=181.25n
.meas tran i_dfrbp_p5_100mhz_d avg i(Vs_dfrbp_p5_d) from=21.25n to=181.25n
.meas tran i_dfrbp_p5_100mhz_reset_b avg i(Vs_dfrbp_p5_reset_b) from=21.25n to=181.25n
.meas tran i_tgff_1_p5_100mhz_vdd avg i(Vs_tgff_1_p5) from=21.25n to=181.25n
.meas tran i_tgff_1_p5_100mhz_clk avg i(Vs_tgff_1_p5_clk) from=21.25n to=181.25n
.meas tran i_tgff_1_p5_100mhz_d avg i(Vs_tgff_1_p5_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p5_100mhz_vdd avg i(Vs_gdff_1_awake_p5) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p5_100mhz_clk avg i(Vs_gdff_1_awake_p5_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p5_100mhz_d avg i(Vs_gdff_1_awake_p5_d) from=21.25n to=181.25n
.meas tran i_gdff_1_awake_p5_100mhz_sleep avg i(Vs_gdff_1_awake_p5_sleep) from=21.25n to=181.25n
.meas tran i_gdff_1_p5_100mhz_vdd avg i(Vs_gdff_1_p5) from=21.25n to=181.25n
.meas tran i_gdff_1_p5_100mhz_clk avg i(Vs_gdff_1_p5_clk) from=21.25n to=181.25n
.meas tran i_gdff_1_p5_100mhz_d avg i(Vs_gdff_1_p5_d) from=21.25n to=181.25n
.meas tran i_gdff_1_p5_100mhz_sleep avg i(Vs_gdff_1_p5_sleep) from=21.25n to=181.25n

* mean supply currents over the 400mhz window, negative when drawn
.meas tran i_ref_clk_400mhz avg i(Vs_ref_clk) from=189.0625n to=229.0625n
.meas tran i_ref_d_p1_400mhz avg i(Vs_ref_d_p1) from=189.0625n to=229.0625n
.meas tran i_ref_high_400mhz avg i(Vs_ref_high) from=189.0625n to=229.0625n
.meas tran i_ref_low_400mhz avg i(Vs_ref_low) from=189.0625n to=229.0625n
.meas tran i_ref_sleep_p1_400mhz avg i(Vs_ref_sleep_p1) from=189.0625n to=229.0625n
.meas tran i_ref_d_p2_400mhz avg i(Vs_ref_d_p2) from=189.0625n to=229.0625n
.meas tran i_ref_sleep_p2_400mhz avg i(Vs_ref_sleep_p2) from=189.0625n to=229.0625n
.meas tran i_ref_d_p3_400mhz avg i(Vs_ref_d_p3) from=189.0625n to=229.0625n
.meas tran i_ref_sleep_p3_400mhz avg i(Vs_ref_sleep_p3) from=189.0625n to=229.0625n
.meas tran i_ref_d_p4_400mhz avg i(Vs_ref_d_p4) from=189.0625n to=229.0625n
.meas tran i_ref_sleep_p4_400mhz avg i(Vs_ref_sleep_p4) from=189.0625n to=229.0625n
.meas tran i_ref_d_p5_400mhz avg i(Vs_ref_d_p5) from=189.0625n to=229.0625n
.meas tran i_ref_sleep_p5_400mhz avg i(Vs_ref_sleep_p5) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p1_400mhz_vdd avg i(Vs_dfrbp_p1) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p1_400mhz_clk avg i(Vs_dfrbp_p1_clk) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p1_400mhz_d avg i(Vs_dfrbp_p1_d) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p1_400mhz_reset_b avg i(Vs_dfrbp_p1_reset_b) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p1_400mhz_vdd avg i(Vs_tgff_1_p1) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p1_400mhz_clk avg i(Vs_tgff_1_p1_clk) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p1_400mhz_d avg i(Vs_tgff_1_p1_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p1_400mhz_vdd avg i(Vs_gdff_1_awake_p1) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p1_400mhz_clk avg i(Vs_gdff_1_awake_p1_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p1_400mhz_d avg i(Vs_gdff_1_awake_p1_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p1_400mhz_sleep avg i(Vs_gdff_1_awake_p1_sleep) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p1_400mhz_vdd avg i(Vs_gdff_1_p1) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p1_400mhz_clk avg i(Vs_gdff_1_p1_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p1_400mhz_d avg i(Vs_gdff_1_p1_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p1_400mhz_sleep avg i(Vs_gdff_1_p1_sleep) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p2_400mhz_vdd avg i(Vs_dfrbp_p2) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p2_400mhz_clk avg i(Vs_dfrbp_p2_clk) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p2_400mhz_d avg i(Vs_dfrbp_p2_d) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p2_400mhz_reset_b avg i(Vs_dfrbp_p2_reset_b) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p2_400mhz_vdd avg i(Vs_tgff_1_p2) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p2_400mhz_clk avg i(Vs_tgff_1_p2_clk) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p2_400mhz_d avg i(Vs_tgff_1_p2_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p2_400mhz_vdd avg i(Vs_gdff_1_awake_p2) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p2_400mhz_clk avg i(Vs_gdff_1_awake_p2_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p2_400mhz_d avg i(Vs_gdff_1_awake_p2_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p2_400mhz_sleep avg i(Vs_gdff_1_awake_p2_sleep) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p2_400mhz_vdd avg i(Vs_gdff_1_p2) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p2_400mhz_clk avg i(Vs_gdff_1_p2_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p2_400mhz_d avg i(Vs_gdff_1_p2_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p2_400mhz_sleep avg i(Vs_gdff_1_p2_sleep) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p3_400mhz_vdd avg i(Vs_dfrbp_p3) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p3_400mhz_clk avg i(Vs_dfrbp_p3_clk) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p3_400mhz_d avg i(Vs_dfrbp_p3_d) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p3_400mhz_reset_b avg i(Vs_dfrbp_p3_reset_b) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p3_400mhz_vdd avg i(Vs_tgff_1_p3) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p3_400mhz_clk avg i(Vs_tgff_1_p3_clk) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p3_400mhz_d avg i(Vs_tgff_1_p3_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p3_400mhz_vdd avg i(Vs_gdff_1_awake_p3) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p3_400mhz_clk avg i(Vs_gdff_1_awake_p3_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p3_400mhz_d avg i(Vs_gdff_1_awake_p3_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p3_400mhz_sleep avg i(Vs_gdff_1_awake_p3_sleep) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p3_400mhz_vdd avg i(Vs_gdff_1_p3) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p3_400mhz_clk avg i(Vs_gdff_1_p3_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p3_400mhz_d avg i(Vs_gdff_1_p3_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p3_400mhz_sleep avg i(Vs_gdff_1_p3_sleep) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p4_400mhz_vdd avg i(Vs_dfrbp_p4) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p4_400mhz_clk avg i(Vs_dfrbp_p4_clk) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p4_400mhz_d avg i(Vs_dfrbp_p4_d) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p4_400mhz_reset_b avg i(Vs_dfrbp_p4_reset_b) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p4_400mhz_vdd avg i(Vs_tgff_1_p4) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p4_400mhz_clk avg i(Vs_tgff_1_p4_clk) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p4_400mhz_d avg i(Vs_tgff_1_p4_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p4_400mhz_vdd avg i(Vs_gdff_1_awake_p4) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p4_400mhz_clk avg i(Vs_gdff_1_awake_p4_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p4_400mhz_d avg i(Vs_gdff_1_awake_p4_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p4_400mhz_sleep avg i(Vs_gdff_1_awake_p4_sleep) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p4_400mhz_vdd avg i(Vs_gdff_1_p4) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p4_400mhz_clk avg i(Vs_gdff_1_p4_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p4_400mhz_d avg i(Vs_gdff_1_p4_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p4_400mhz_sleep avg i(Vs_gdff_1_p4_sleep) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p5_400mhz_vdd avg i(Vs_dfrbp_p5) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p5_400mhz_clk avg i(Vs_dfrbp_p5_clk) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p5_400mhz_d avg i(Vs_dfrbp_p5_d) from=189.0625n to=229.0625n
.meas tran i_dfrbp_p5_400mhz_reset_b avg i(Vs_dfrbp_p5_reset_b) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p5_400mhz_vdd avg i(Vs_tgff_1_p5) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p5_400mhz_clk avg i(Vs_tgff_1_p5_clk) from=189.0625n to=229.0625n
.meas tran i_tgff_1_p5_400mhz_d avg i(Vs_tgff_1_p5_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p5_400mhz_vdd avg i(Vs_gdff_1_awake_p5) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p5_400mhz_clk avg i(Vs_gdff_1_awake_p5_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p5_400mhz_d avg i(Vs_gdff_1_awake_p5_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_awake_p5_400mhz_sleep avg i(Vs_gdff_1_awake_p5_sleep) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p5_400mhz_vdd avg i(Vs_gdff_1_p5) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p5_400mhz_clk avg i(Vs_gdff_1_p5_clk) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p5_400mhz_d avg i(Vs_gdff_1_p5_d) from=189.0625n to=229.0625n
.meas tran i_gdff_1_p5_400mhz_sleep avg i(Vs_gdff_1_p5_sleep) from=189.0625n to=229.0625n

* mean supply currents over the 1ghz window, negative when drawn
.meas tran i_ref_clk_1ghz avg i(Vs_ref_clk) from=231.625n to=247.625n
.meas tran i_ref_d_p1_1ghz avg i(Vs_ref_d_p1) from=231.625n to=247.625n
.meas tran i_ref_high_1ghz avg i(Vs_ref_high) from=231.625n to=247.625n
.meas tran i_ref_low_1ghz avg i(Vs_ref_low) from=231.625n to=247.625n
.meas tran i_ref_sleep_p1_1ghz avg i(Vs_ref_sleep_p1) from=231.625n to=247.625n
.meas tran i_ref_d_p2_1ghz avg i(Vs_ref_d_p2) from=231.625n to=247.625n
.meas tran i_ref_sleep_p2_1ghz avg i(Vs_ref_sleep_p2) from=231.625n to=247.625n
.meas tran i_ref_d_p3_1ghz avg i(Vs_ref_d_p3) from=231.625n to=247.625n
.meas tran i_ref_sleep_p3_1ghz avg i(Vs_ref_sleep_p3) from=231.625n to=247.625n
.meas tran i_ref_d_p4_1ghz avg i(Vs_ref_d_p4) from=231.625n to=247.625n
.meas tran i_ref_sleep_p4_1ghz avg i(Vs_ref_sleep_p4) from=231.625n to=247.625n
.meas tran i_ref_d_p5_1ghz avg i(Vs_ref_d_p5) from=231.625n to=247.625n
.meas tran i_ref_sleep_p5_1ghz avg i(Vs_ref_sleep_p5) from=231.625n to=247.625n
.meas tran i_dfrbp_p1_1ghz_vdd avg i(Vs_dfrbp_p1) from=231.625n to=247.625n
.meas tran i_dfrbp_p1_1ghz_clk avg i(Vs_dfrbp_p1_clk) from=231.625n to=247.625n
.meas tran i_dfrbp_p1_1ghz_d avg i(Vs_dfrbp_p1_d) from=231.625n to=247.625n
.meas tran i_dfrbp_p1_1ghz_reset_b avg i(Vs_dfrbp_p1_reset_b) from=231.625n to=247.625n
.meas tran i_tgff_1_p1_1ghz_vdd avg i(Vs_tgff_1_p1) from=231.625n to=247.625n
.meas tran i_tgff_1_p1_1ghz_clk avg i(Vs_tgff_1_p1_clk) from=231.625n to=247.625n
.meas tran i_tgff_1_p1_1ghz_d avg i(Vs_tgff_1_p1_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p1_1ghz_vdd avg i(Vs_gdff_1_awake_p1) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p1_1ghz_clk avg i(Vs_gdff_1_awake_p1_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p1_1ghz_d avg i(Vs_gdff_1_awake_p1_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p1_1ghz_sleep avg i(Vs_gdff_1_awake_p1_sleep) from=231.625n to=247.625n
.meas tran i_gdff_1_p1_1ghz_vdd avg i(Vs_gdff_1_p1) from=231.625n to=247.625n
.meas tran i_gdff_1_p1_1ghz_clk avg i(Vs_gdff_1_p1_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_p1_1ghz_d avg i(Vs_gdff_1_p1_d) from=231.625n to=247.625n
.meas tran i_gdff_1_p1_1ghz_sleep avg i(Vs_gdff_1_p1_sleep) from=231.625n to=247.625n
.meas tran i_dfrbp_p2_1ghz_vdd avg i(Vs_dfrbp_p2) from=231.625n to=247.625n
.meas tran i_dfrbp_p2_1ghz_clk avg i(Vs_dfrbp_p2_clk) from=231.625n to=247.625n
.meas tran i_dfrbp_p2_1ghz_d avg i(Vs_dfrbp_p2_d) from=231.625n to=247.625n
.meas tran i_dfrbp_p2_1ghz_reset_b avg i(Vs_dfrbp_p2_reset_b) from=231.625n to=247.625n
.meas tran i_tgff_1_p2_1ghz_vdd avg i(Vs_tgff_1_p2) from=231.625n to=247.625n
.meas tran i_tgff_1_p2_1ghz_clk avg i(Vs_tgff_1_p2_clk) from=231.625n to=247.625n
.meas tran i_tgff_1_p2_1ghz_d avg i(Vs_tgff_1_p2_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p2_1ghz_vdd avg i(Vs_gdff_1_awake_p2) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p2_1ghz_clk avg i(Vs_gdff_1_awake_p2_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p2_1ghz_d avg i(Vs_gdff_1_awake_p2_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p2_1ghz_sleep avg i(Vs_gdff_1_awake_p2_sleep) from=231.625n to=247.625n
.meas tran i_gdff_1_p2_1ghz_vdd avg i(Vs_gdff_1_p2) from=231.625n to=247.625n
.meas tran i_gdff_1_p2_1ghz_clk avg i(Vs_gdff_1_p2_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_p2_1ghz_d avg i(Vs_gdff_1_p2_d) from=231.625n to=247.625n
.meas tran i_gdff_1_p2_1ghz_sleep avg i(Vs_gdff_1_p2_sleep) from=231.625n to=247.625n
.meas tran i_dfrbp_p3_1ghz_vdd avg i(Vs_dfrbp_p3) from=231.625n to=247.625n
.meas tran i_dfrbp_p3_1ghz_clk avg i(Vs_dfrbp_p3_clk) from=231.625n to=247.625n
.meas tran i_dfrbp_p3_1ghz_d avg i(Vs_dfrbp_p3_d) from=231.625n to=247.625n
.meas tran i_dfrbp_p3_1ghz_reset_b avg i(Vs_dfrbp_p3_reset_b) from=231.625n to=247.625n
.meas tran i_tgff_1_p3_1ghz_vdd avg i(Vs_tgff_1_p3) from=231.625n to=247.625n
.meas tran i_tgff_1_p3_1ghz_clk avg i(Vs_tgff_1_p3_clk) from=231.625n to=247.625n
.meas tran i_tgff_1_p3_1ghz_d avg i(Vs_tgff_1_p3_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p3_1ghz_vdd avg i(Vs_gdff_1_awake_p3) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p3_1ghz_clk avg i(Vs_gdff_1_awake_p3_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p3_1ghz_d avg i(Vs_gdff_1_awake_p3_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p3_1ghz_sleep avg i(Vs_gdff_1_awake_p3_sleep) from=231.625n to=247.625n
.meas tran i_gdff_1_p3_1ghz_vdd avg i(Vs_gdff_1_p3) from=231.625n to=247.625n
.meas tran i_gdff_1_p3_1ghz_clk avg i(Vs_gdff_1_p3_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_p3_1ghz_d avg i(Vs_gdff_1_p3_d) from=231.625n to=247.625n
.meas tran i_gdff_1_p3_1ghz_sleep avg i(Vs_gdff_1_p3_sleep) from=231.625n to=247.625n
.meas tran i_dfrbp_p4_1ghz_vdd avg i(Vs_dfrbp_p4) from=231.625n to=247.625n
.meas tran i_dfrbp_p4_1ghz_clk avg i(Vs_dfrbp_p4_clk) from=231.625n to=247.625n
.meas tran i_dfrbp_p4_1ghz_d avg i(Vs_dfrbp_p4_d) from=231.625n to=247.625n
.meas tran i_dfrbp_p4_1ghz_reset_b avg i(Vs_dfrbp_p4_reset_b) from=231.625n to=247.625n
.meas tran i_tgff_1_p4_1ghz_vdd avg i(Vs_tgff_1_p4) from=231.625n to=247.625n
.meas tran i_tgff_1_p4_1ghz_clk avg i(Vs_tgff_1_p4_clk) from=231.625n to=247.625n
.meas tran i_tgff_1_p4_1ghz_d avg i(Vs_tgff_1_p4_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p4_1ghz_vdd avg i(Vs_gdff_1_awake_p4) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p4_1ghz_clk avg i(Vs_gdff_1_awake_p4_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p4_1ghz_d avg i(Vs_gdff_1_awake_p4_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p4_1ghz_sleep avg i(Vs_gdff_1_awake_p4_sleep) from=231.625n to=247.625n
.meas tran i_gdff_1_p4_1ghz_vdd avg i(Vs_gdff_1_p4) from=231.625n to=247.625n
.meas tran i_gdff_1_p4_1ghz_clk avg i(Vs_gdff_1_p4_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_p4_1ghz_d avg i(Vs_gdff_1_p4_d) from=231.625n to=247.625n
.meas tran i_gdff_1_p4_1ghz_sleep avg i(Vs_gdff_1_p4_sleep) from=231.625n to=247.625n
.meas tran i_dfrbp_p5_1ghz_vdd avg i(Vs_dfrbp_p5) from=231.625n to=247.625n
.meas tran i_dfrbp_p5_1ghz_clk avg i(Vs_dfrbp_p5_clk) from=231.625n to=247.625n
.meas tran i_dfrbp_p5_1ghz_d avg i(Vs_dfrbp_p5_d) from=231.625n to=247.625n
.meas tran i_dfrbp_p5_1ghz_reset_b avg i(Vs_dfrbp_p5_reset_b) from=231.625n to=247.625n
.meas tran i_tgff_1_p5_1ghz_vdd avg i(Vs_tgff_1_p5) from=231.625n to=247.625n
.meas tran i_tgff_1_p5_1ghz_clk avg i(Vs_tgff_1_p5_clk) from=231.625n to=247.625n
.meas tran i_tgff_1_p5_1ghz_d avg i(Vs_tgff_1_p5_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p5_1ghz_vdd avg i(Vs_gdff_1_awake_p5) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p5_1ghz_clk avg i(Vs_gdff_1_awake_p5_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p5_1ghz_d avg i(Vs_gdff_1_awake_p5_d) from=231.625n to=247.625n
.meas tran i_gdff_1_awake_p5_1ghz_sleep avg i(Vs_gdff_1_awake_p5_sleep) from=231.625n to=247.625n
.meas tran i_gdff_1_p5_1ghz_vdd avg i(Vs_gdff_1_p5) from=231.625n to=247.625n
.meas tran i_gdff_1_p5_1ghz_clk avg i(Vs_gdff_1_p5_clk) from=231.625n to=247.625n
.meas tran i_gdff_1_p5_1ghz_d avg i(Vs_gdff_1_p5_d) from=231.625n to=247.625n
.meas tran i_gdff_1_p5_1ghz_sleep avg i(Vs_gdff_1_p5_sleep) from=231.625n to=247.625n

* stored bits
.meas tran q_dfrbp_p1_100mhz find v(q_dfrbp_p1) at=184.375n
.meas tran q_dfrbp_p1_400mhz find v(q_dfrbp_p1) at=229.84375n
.meas tran q_dfrbp_p1_1ghz find v(q_dfrbp_p1) at=247.9375n
.meas tran q_tgff_1_p1_100mhz find v(q_tgff_1_p1) at=179.375n
.meas tran q_tgff_1_p1_400mhz find v(q_tgff_1_p1) at=228.59375n
.meas tran q_tgff_1_p1_1ghz find v(q_tgff_1_p1) at=247.4375n
.meas tran q_gdff_1_awake_p1_100mhz find v(q_gdff_1_awake_p1) at=179.375n
.meas tran q_gdff_1_awake_p1_400mhz find v(q_gdff_1_awake_p1) at=228.59375n
.meas tran q_gdff_1_awake_p1_1ghz find v(q_gdff_1_awake_p1) at=247.4375n
.meas tran q_gdff_1_p1_100mhz find v(q_gdff_1_p1) at=179.375n
.meas tran q_gdff_1_p1_400mhz find v(q_gdff_1_p1) at=228.59375n
.meas tran q_gdff_1_p1_1ghz find v(q_gdff_1_p1) at=247.4375n
.meas tran q_dfrbp_p2_100mhz find v(q_dfrbp_p2) at=184.375n
.meas tran q_dfrbp_p2_400mhz find v(q_dfrbp_p2) at=229.84375n
.meas tran q_dfrbp_p2_1ghz find v(q_dfrbp_p2) at=247.9375n
.meas tran q_tgff_1_p2_100mhz find v(q_tgff_1_p2) at=179.375n
.meas tran q_tgff_1_p2_400mhz find v(q_tgff_1_p2) at=228.59375n
.meas tran q_tgff_1_p2_1ghz find v(q_tgff_1_p2) at=247.4375n
.meas tran q_gdff_1_awake_p2_100mhz find v(q_gdff_1_awake_p2) at=179.375n
.meas tran q_gdff_1_awake_p2_400mhz find v(q_gdff_1_awake_p2) at=228.59375n
.meas tran q_gdff_1_awake_p2_1ghz find v(q_gdff_1_awake_p2) at=247.4375n
.meas tran q_gdff_1_p2_100mhz find v(q_gdff_1_p2) at=179.375n
.meas tran q_gdff_1_p2_400mhz find v(q_gdff_1_p2) at=228.59375n
.meas tran q_gdff_1_p2_1ghz find v(q_gdff_1_p2) at=247.4375n
.meas tran q_dfrbp_p3_100mhz find v(q_dfrbp_p3) at=184.375n
.meas tran q_dfrbp_p3_400mhz find v(q_dfrbp_p3) at=229.84375n
.meas tran q_dfrbp_p3_1ghz find v(q_dfrbp_p3) at=247.9375n
.meas tran q_tgff_1_p3_100mhz find v(q_tgff_1_p3) at=179.375n
.meas tran q_tgff_1_p3_400mhz find v(q_tgff_1_p3) at=228.59375n
.meas tran q_tgff_1_p3_1ghz find v(q_tgff_1_p3) at=247.4375n
.meas tran q_gdff_1_awake_p3_100mhz find v(q_gdff_1_awake_p3) at=179.375n
.meas tran q_gdff_1_awake_p3_400mhz find v(q_gdff_1_awake_p3) at=228.59375n
.meas tran q_gdff_1_awake_p3_1ghz find v(q_gdff_1_awake_p3) at=247.4375n
.meas tran q_gdff_1_p3_100mhz find v(q_gdff_1_p3) at=179.375n
.meas tran q_gdff_1_p3_400mhz find v(q_gdff_1_p3) at=228.59375n
.meas tran q_gdff_1_p3_1ghz find v(q_gdff_1_p3) at=247.4375n
.meas tran q_dfrbp_p4_100mhz find v(q_dfrbp_p4) at=184.375n
.meas tran q_dfrbp_p4_400mhz find v(q_dfrbp_p4) at=229.84375n
.meas tran q_dfrbp_p4_1ghz find v(q_dfrbp_p4) at=247.9375n
.meas tran q_tgff_1_p4_100mhz find v(q_tgff_1_p4) at=179.375n
.meas tran q_tgff_1_p4_400mhz find v(q_tgff_1_p4) at=228.59375n
.meas tran q_tgff_1_p4_1ghz find v(q_tgff_1_p4) at=247.4375n
.meas tran q_gdff_1_awake_p4_100mhz find v(q_gdff_1_awake_p4) at=179.375n
.meas tran q_gdff_1_awake_p4_400mhz find v(q_gdff_1_awake_p4) at=228.59375n
.meas tran q_gdff_1_awake_p4_1ghz find v(q_gdff_1_awake_p4) at=247.4375n
.meas tran q_gdff_1_p4_100mhz find v(q_gdff_1_p4) at=179.375n
.meas tran q_gdff_1_p4_400mhz find v(q_gdff_1_p4) at=228.59375n
.meas tran q_gdff_1_p4_1ghz find v(q_gdff_1_p4) at=247.4375n
.meas tran q_dfrbp_p5_100mhz find v(q_dfrbp_p5) at=184.375n
.meas tran q_dfrbp_p5_400mhz find v(q_dfrbp_p5) at=229.84375n
.meas tran q_dfrbp_p5_1ghz find v(q_dfrbp_p5) at=247.9375n
.meas tran q_tgff_1_p5_100mhz find v(q_tgff_1_p5) at=179.375n
.meas tran q_tgff_1_p5_400mhz find v(q_tgff_1_p5) at=228.59375n
.meas tran q_tgff_1_p5_1ghz find v(q_tgff_1_p5) at=247.4375n
.meas tran q_gdff_1_awake_p5_100mhz find v(q_gdff_1_awake_p5) at=179.375n
.meas tran q_gdff_1_awake_p5_400mhz find v(q_gdff_1_awake_p5) at=228.59375n
.meas tran q_gdff_1_awake_p5_1ghz find v(q_gdff_1_awake_p5) at=247.4375n
.meas tran q_gdff_1_p5_100mhz find v(q_gdff_1_p5) at=179.375n
.meas tran q_gdff_1_p5_400mhz find v(q_gdff_1_p5) at=228.59375n
.meas tran q_gdff_1_p5_1ghz find v(q_gdff_1_p5) at=247.4375n

.control
set num_threads=1
.endc

.end
