* tx_clkbuf

.subckt tx_clkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv
* Every complement is the opposite bench phase through the same
* chain as the true phase. An extra inverter would skew ck against ckb.
* The 90 and 270 nets clock the retiming flops of tx_mux41 as well as
* its pulse NANDs, so their chains carry about three times the load of
* the 0 and 180 chains. The sizes were balanced on the extracted
* tx_mux41, so that every phase crosses within 5 ps of its place,
* rising and falling, at each corner. tx_clkdiv takes its own inverter
* on the middle node of the 270 chain, and the other three middle nodes
* carry the same inverter and load, so that no phase carries the divider.

* phase 0
* input stage at the bench's fanout
xi0n a0 ck0_in vss vss sg13_lv_nmos w=1.72u l=0.13u as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
xi0p a0 ck0_in vdd vdd sg13_lv_pmos w=3.44u l=0.13u as=1.1696p ad=1.1696p ps=7.56u pd=7.56u
* middle stage, fanout 4 into the drivers and the divider inverter
xm0n b0 a0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm0p b0 a0 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* drivers, NMOS 1.15 times half the PMOS, so that the falling edges keep pace with ck0 rising
xdb0n ckb0 b0 vss vss sg13_lv_nmos w=4.94u l=0.13u as=1.6796p ad=1.6796p ps=10.56u pd=10.56u
xdb0p ckb0 b0 vdd vdd sg13_lv_pmos w=8.6u l=0.13u as=2.924p ad=2.924p ps=17.88u pd=17.88u
xdt0n ck180 b0 vss vss sg13_lv_nmos w=4.94u l=0.13u as=1.6796p ad=1.6796p ps=10.56u pd=10.56u
xdt0p ck180 b0 vdd vdd sg13_lv_pmos w=8.6u l=0.13u as=2.924p ad=2.924p ps=17.88u pd=17.88u
* dummy of the divider clock inverter, loaded as tx_clkdiv loads it
xck0n ckdummy0 b0 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck0p ckdummy0 b0 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
cdummy0 ckdummy0 vss 60f

* phase 90
* input stage at fanout 2 into the middle stage, widened with the PMOS
* ahead, so that this chain keeps pace with the light 0 and 180 chains
xi90n a90 ck90_in vss vss sg13_lv_nmos w=5.29u l=0.13u as=1.7986p ad=1.7986p ps=11.26u pd=11.26u
xi90p a90 ck90_in vdd vdd sg13_lv_pmos w=12.17u l=0.13u as=4.1378p ad=4.1378p ps=25.02u pd=25.02u
* middle stage, NMOS widened for the rising output edge
xm90n b90 a90 vss vss sg13_lv_nmos w=10.36u l=0.13u as=3.5224p ad=3.5224p ps=21.4u pd=21.4u
xm90p b90 a90 vdd vdd sg13_lv_pmos w=18.02u l=0.13u as=6.1268p ad=6.1268p ps=36.72u pd=36.72u
* drivers, PMOS 2.3 times the NMOS for the flops' clocked PMOS load
xdb90n ckb90 b90 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdb90p ckb90 b90 vdd vdd sg13_lv_pmos w=31.88u l=0.13u as=10.8392p ad=10.8392p ps=64.44u pd=64.44u
xdt90n ck270 b90 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdt90p ck270 b90 vdd vdd sg13_lv_pmos w=31.88u l=0.13u as=10.8392p ad=10.8392p ps=64.44u pd=64.44u
* dummy of the divider clock inverter, loaded as tx_clkdiv loads it
xck90n ckdummy90 b90 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck90p ckdummy90 b90 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
cdummy90 ckdummy90 vss 60f

* phase 180
* input stage at the bench's fanout
xi180n a180 ck180_in vss vss sg13_lv_nmos w=1.72u l=0.13u as=0.5848p ad=0.5848p ps=4.12u pd=4.12u
xi180p a180 ck180_in vdd vdd sg13_lv_pmos w=3.44u l=0.13u as=1.1696p ad=1.1696p ps=7.56u pd=7.56u
* middle stage, fanout 4 into the drivers and the divider inverter
xm180n b180 a180 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm180p b180 a180 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* drivers, NMOS 1.15 times half the PMOS, so that the falling edges keep pace with ck0 rising
xdb180n ckb180 b180 vss vss sg13_lv_nmos w=4.94u l=0.13u as=1.6796p ad=1.6796p ps=10.56u pd=10.56u
xdb180p ckb180 b180 vdd vdd sg13_lv_pmos w=8.6u l=0.13u as=2.924p ad=2.924p ps=17.88u pd=17.88u
xdt180n ck0 b180 vss vss sg13_lv_nmos w=4.94u l=0.13u as=1.6796p ad=1.6796p ps=10.56u pd=10.56u
xdt180p ck0 b180 vdd vdd sg13_lv_pmos w=8.6u l=0.13u as=2.924p ad=2.924p ps=17.88u pd=17.88u
* dummy of the divider clock inverter, loaded as tx_clkdiv loads it
xck180n ckdummy180 b180 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck180p ckdummy180 b180 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
cdummy180 ckdummy180 vss 60f

* phase 270
* input stage at fanout 2 into the middle stage, widened with the PMOS
* ahead, so that this chain keeps pace with the light 0 and 180 chains
xi270n a270 ck270_in vss vss sg13_lv_nmos w=5.29u l=0.13u as=1.7986p ad=1.7986p ps=11.26u pd=11.26u
xi270p a270 ck270_in vdd vdd sg13_lv_pmos w=12.17u l=0.13u as=4.1378p ad=4.1378p ps=25.02u pd=25.02u
* middle stage, NMOS widened for the rising output edge
xm270n b270 a270 vss vss sg13_lv_nmos w=10.36u l=0.13u as=3.5224p ad=3.5224p ps=21.4u pd=21.4u
xm270p b270 a270 vdd vdd sg13_lv_pmos w=18.02u l=0.13u as=6.1268p ad=6.1268p ps=36.72u pd=36.72u
* drivers, PMOS 2.3 times the NMOS for the flops' clocked PMOS load
xdb270n ckb270 b270 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdb270p ckb270 b270 vdd vdd sg13_lv_pmos w=31.88u l=0.13u as=10.8392p ad=10.8392p ps=64.44u pd=64.44u
xdt270n ck90 b270 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdt270p ck90 b270 vdd vdd sg13_lv_pmos w=31.88u l=0.13u as=10.8392p ad=10.8392p ps=64.44u pd=64.44u
* divider clock at fanout 4 into tx_clkdiv's ck
xck270n ckdiv b270 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck270p ckdiv b270 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* 100 um routes to tx_mux41 and 50 um to tx_clkdiv
cw_ck0 ck0 vss 20f
cw_ckb0 ckb0 vss 20f
cw_ck90 ck90 vss 20f
cw_ckb90 ckb90 vss 20f
cw_ck180 ck180 vss 20f
cw_ckb180 ckb180 vss 20f
cw_ck270 ck270 vss 20f
cw_ckb270 ckb270 vss 20f
cw_ckdummy0 ckdummy0 vss 10f
cw_ckdummy90 ckdummy90 vss 10f
cw_ckdummy180 ckdummy180 vss 10f
.ends
