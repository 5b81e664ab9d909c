* tx_clkbuf

.subckt tx_clkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270
* Every complement is the opposite bench phase through the same
* chain as the true phase. An extra inverter would skew ck against ckb.
* Drivers are larger on ck90, which also clocks tx_clkdiv, and on the
* nets that clock the retiming flops of tx_mux41.

* phase 0
* light input stage, fanout 3
xi0n a0 ck0_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi0p a0 ck0_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm0n b0 a0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm0p b0 a0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* drivers for ckb0 and ck180
xdb0n ckb0 b0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdb0p ckb0 b0 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdt0n ck180 b0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdt0p ck180 b0 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* phase 90
* light input stage, fanout 3
xi90n a90 ck90_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi90p a90 ck90_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm90n b90 a90 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm90p b90 a90 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* drivers for ckb90 and ck270
xdb90n ckb90 b90 vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u
xdb90p ckb90 b90 vdd vdd sg13_lv_pmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u
xdt90n ck270 b90 vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u
xdt90p ck270 b90 vdd vdd sg13_lv_pmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u

* phase 180
* light input stage, fanout 3
xi180n a180 ck180_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi180p a180 ck180_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm180n b180 a180 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm180p b180 a180 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* drivers for ckb180 and ck0
xdb180n ckb180 b180 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdb180p ckb180 b180 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdt180n ck0 b180 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdt180p ck0 b180 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* phase 270
* light input stage, fanout 3
xi270n a270 ck270_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi270p a270 ck270_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm270n b270 a270 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm270p b270 a270 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* drivers for ckb270 and ck90
xdb270n ckb270 b270 vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u
xdb270p ckb270 b270 vdd vdd sg13_lv_pmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u
xdt270n ck90 b270 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdt270p ck90 b270 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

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
