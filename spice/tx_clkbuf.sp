* tx_clkbuf

.subckt tx_clkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270
* Every complement is the opposite bench phase through the same
* chain as the true phase. An extra inverter would skew ck against ckb.
* Each chain is scaled to the load of its two nets, so that every stage
* works at the same fanout and all eight nets switch together. The 90 and
* 270 nets also clock the retiming flops of tx_mux41, and ck90 clocks
* tx_clkdiv as well. Every chain is 2.2 times its gate-load size, because
* the drawn tx_mux41 adds 62 to 79 fF of shielded wiring to each phase,
* and at ss_hot the select windows were too short on slower edges.

* phase 0
* input stage, fanout 2.5
xi0n a0 ck0_in vss vss sg13_lv_nmos w=1.72u l=0.13u as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
xi0p a0 ck0_in vdd vdd sg13_lv_pmos w=3.44u l=0.13u as=1.17p ad=1.17p ps=7.56u pd=7.56u
* middle stage, fanout 4
xm0n b0 a0 vss vss sg13_lv_nmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xm0p b0 a0 vdd vdd sg13_lv_pmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
* drivers for ckb0 and ck180
xdb0n ckb0 b0 vss vss sg13_lv_nmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
xdb0p ckb0 b0 vdd vdd sg13_lv_pmos w=17.16u l=0.13u as=5.834p ad=5.834p ps=35u pd=35u
xdt0n ck180 b0 vss vss sg13_lv_nmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
xdt0p ck180 b0 vdd vdd sg13_lv_pmos w=17.16u l=0.13u as=5.834p ad=5.834p ps=35u pd=35u

* phase 90
* input stage, fanout 2.5
xi90n a90 ck90_in vss vss sg13_lv_nmos w=2.67u l=0.13u as=0.9078p ad=0.9078p ps=6.02u pd=6.02u
xi90p a90 ck90_in vdd vdd sg13_lv_pmos w=5.32u l=0.13u as=1.809p ad=1.809p ps=11.32u pd=11.32u
* middle stage, fanout 4
xm90n b90 a90 vss vss sg13_lv_nmos w=6.67u l=0.13u as=2.268p ad=2.268p ps=14.02u pd=14.02u
xm90p b90 a90 vdd vdd sg13_lv_pmos w=13.34u l=0.13u as=4.536p ad=4.536p ps=27.36u pd=27.36u
* drivers for ckb90 and ck270
xdb90n ckb90 b90 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.712p ad=4.712p ps=28.4u pd=28.4u
xdb90p ckb90 b90 vdd vdd sg13_lv_pmos w=27.72u l=0.13u as=9.425p ad=9.425p ps=56.12u pd=56.12u
xdt90n ck270 b90 vss vss sg13_lv_nmos w=12.76u l=0.13u as=4.338p ad=4.338p ps=26.2u pd=26.2u
xdt90p ck270 b90 vdd vdd sg13_lv_pmos w=25.52u l=0.13u as=8.677p ad=8.677p ps=51.72u pd=51.72u

* phase 180
* input stage, fanout 2.5
xi180n a180 ck180_in vss vss sg13_lv_nmos w=1.72u l=0.13u as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
xi180p a180 ck180_in vdd vdd sg13_lv_pmos w=3.44u l=0.13u as=1.17p ad=1.17p ps=7.56u pd=7.56u
* middle stage, fanout 4
xm180n b180 a180 vss vss sg13_lv_nmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xm180p b180 a180 vdd vdd sg13_lv_pmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
* drivers for ckb180 and ck0
xdb180n ckb180 b180 vss vss sg13_lv_nmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
xdb180p ckb180 b180 vdd vdd sg13_lv_pmos w=17.16u l=0.13u as=5.834p ad=5.834p ps=35u pd=35u
xdt180n ck0 b180 vss vss sg13_lv_nmos w=8.58u l=0.13u as=2.917p ad=2.917p ps=17.84u pd=17.84u
xdt180p ck0 b180 vdd vdd sg13_lv_pmos w=17.16u l=0.13u as=5.834p ad=5.834p ps=35u pd=35u

* phase 270
* ck90 carries tx_clkdiv's clock gates and its route on top of the
* retiming load, so its driver and this chain are the largest.
* input stage, fanout 2.5
xi270n a270 ck270_in vss vss sg13_lv_nmos w=3.26u l=0.13u as=1.108p ad=1.108p ps=7.2u pd=7.2u
xi270p a270 ck270_in vdd vdd sg13_lv_pmos w=6.52u l=0.13u as=2.217p ad=2.217p ps=13.72u pd=13.72u
* middle stage, fanout 4
xm270n b270 a270 vss vss sg13_lv_nmos w=8.14u l=0.13u as=2.768p ad=2.768p ps=16.96u pd=16.96u
xm270p b270 a270 vdd vdd sg13_lv_pmos w=16.28u l=0.13u as=5.535p ad=5.535p ps=33.24u pd=33.24u
* drivers for ckb270 and ck90
xdb270n ckb270 b270 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.712p ad=4.712p ps=28.4u pd=28.4u
xdb270p ckb270 b270 vdd vdd sg13_lv_pmos w=27.72u l=0.13u as=9.425p ad=9.425p ps=56.12u pd=56.12u
xdt270n ck90 b270 vss vss sg13_lv_nmos w=18.7u l=0.13u as=6.358p ad=6.358p ps=38.08u pd=38.08u
xdt270p ck90 b270 vdd vdd sg13_lv_pmos w=37.4u l=0.13u as=12.72p ad=12.72p ps=75.48u pd=75.48u

* 100 um routes to tx_mux41 and tx_clkdiv
cw_ck0 ck0 vss 20f
cw_ckb0 ckb0 vss 20f
cw_ck90 ck90 vss 20f
cw_ckb90 ckb90 vss 20f
cw_ck180 ck180 vss 20f
cw_ckb180 ckb180 vss 20f
cw_ck270 ck270 vss 20f
cw_ckb270 ckb270 vss 20f
.ends
