* Two inverters in the form that signoff extract writes, for the second-method tests
.subckt ANQ_PAIR A Y VDD VSS
X0 mid A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 mid A VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 Y mid VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 Y mid VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
Cw0 mid VSS 1f
Cw1 mid Y 5e-16
Cw2 A mid 0.2f
.ends
