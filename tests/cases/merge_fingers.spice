* finger pairs as an extraction writes them
.subckt cell vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u
X1 vss in out vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X2 out in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X3 out in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u
X4 mid out vss rppd l=7.9u w=1u b=0
X5 out mid vss rppd l=7.9u w=1u b=0 m=2
X6 out in2 vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u
Cw0 out vss 1.5e-15
.ends
