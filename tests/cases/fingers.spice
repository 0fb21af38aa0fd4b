* amp, extracted by Magic
.subckt amp in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X1 out in tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 tail in out vss sg13_lv_nmos ad=0.7p pd=4u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X4 tail bias vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X5 vss bias tail vss sg13_lv_nmos ad=4p pd=20u as=3p ps=15u w=4u l=1u pre_layout=0
X6 tail bias vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X7 tail in vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X8 out bias vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u ng=2 pre_layout=0
X9 out bias vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u ng=2 pre_layout=0
X10 vdd out vss cap_cmim l=10u w=10u
Cw0 bias vss 2.5e-15
Cw1 in out 4e-16
Cw2 out vss 1.2e-15
.ends amp
