* part, extracted by Magic
.subckt part VDD VSS IN_P IN_N BIAS OUT_P OUT_N
X0 OUT_P IN_P TAIL VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X1 BIAS VSS cap_cmim l=36u w=36u
X2 TAIL IN_P OUT_P VSS sg13_lv_nmos ad=2p pd=7u as=0.1p ps=0.5u w=3u l=0.13u pre_layout=0
X3 TAIL IN_N OUT_N VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.3p ps=2u w=3u l=0.13u pre_layout=0
X4 IN_P BIAS VSS rppd l=1.65u w=10u
X5 OUT_P IN_P TAIL VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u
+ w=6u ng=2 l=0.13u pre_layout=0
X6 OUT_P BIAS VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X7 OUT_N IN_N TAIL VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X8 OUT_P OUT_N cap_cmim l=15.55u w=15.55u
X9 VDD BIAS OUT_P VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
Cw0 OUT_N OUT_P 4.02205e-14
Cw1 BIAS VSS 1.258e-16
C2 IN_P IN_N 8.89e-18
Rfloat0 net_12_44_48 0 1e15
.ends part
