* tx_clkbuf

.subckt tx_clkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv
* Every complement is the opposite bench phase through the same
* chain as the true phase. An extra inverter would skew ck against ckb.
* The 90 and 270 nets clock the retiming flops of tx_mux41 as well as
* its pulse NANDs, so their chains carry about three times the load of
* the 0 and 180 chains. The chains were balanced on the drawn block and
* the extracted tx_mux41, so that every phase crosses within 5 ps of its
* place, rising and falling, at each corner, with the heavy chains held
* back by gate loads rather than narrowed. Widths are whole 10 nm
* fingers of at most 3 um, as drawn. tx_clkdiv takes its own inverter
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
* dummy of the divider clock inverter, loaded with the gate widths on tx_clkdiv's ck
xck0n ckdummy0 b0 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck0p ckdummy0 b0 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xld0n vss ckdummy0 vss vss sg13_lv_nmos w=8.2u l=0.13u as=2.788p ad=2.788p ps=17.08u pd=17.08u
xld0p vdd ckdummy0 vdd vdd sg13_lv_pmos w=12.4u l=0.13u as=4.216p ad=4.216p ps=25.48u pd=25.48u

* phase 90
* Input stage at fanout 2 into the middle stage. Its PMOS is narrower
* than the NMOS ratio suggests, because the drawn fingers brought this
* chain's rising output 14 ps ahead of its falling one, and no load
* moves one edge alone.
xi90n a90 ck90_in vss vss sg13_lv_nmos w=5.3u l=0.13u as=1.802p ad=1.802p ps=11.28u pd=11.28u
xi90p a90 ck90_in vdd vdd sg13_lv_pmos w=8.5u l=0.13u as=2.89p ad=2.89p ps=17.68u pd=17.68u
* middle stage, NMOS widened for the rising output edge
xm90n b90 a90 vss vss sg13_lv_nmos w=10.36u l=0.13u as=3.5224p ad=3.5224p ps=21.4u pd=21.4u
xm90p b90 a90 vdd vdd sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
* gate loads that hold this chain back to the light chains' pace
xla90n vss a90 vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xla90p vdd a90 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xlb90n vss b90 vss vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xlb90p vdd b90 vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* drivers, PMOS 2.3 times the NMOS for the flops' clocked PMOS load
xdb90n ckb90 b90 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdb90p ckb90 b90 vdd vdd sg13_lv_pmos w=31.9u l=0.13u as=10.85p ad=10.85p ps=64.48u pd=64.48u
xdt90n ck270 b90 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdt90p ck270 b90 vdd vdd sg13_lv_pmos w=31.9u l=0.13u as=10.85p ad=10.85p ps=64.48u pd=64.48u
* dummy of the divider clock inverter, loaded with the gate widths on tx_clkdiv's ck
xck90n ckdummy90 b90 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck90p ckdummy90 b90 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xld90n vss ckdummy90 vss vss sg13_lv_nmos w=8.2u l=0.13u as=2.788p ad=2.788p ps=17.08u pd=17.08u
xld90p vdd ckdummy90 vdd vdd sg13_lv_pmos w=12.4u l=0.13u as=4.216p ad=4.216p ps=25.48u pd=25.48u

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
* dummy of the divider clock inverter, loaded with the gate widths on tx_clkdiv's ck
xck180n ckdummy180 b180 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck180p ckdummy180 b180 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xld180n vss ckdummy180 vss vss sg13_lv_nmos w=8.2u l=0.13u as=2.788p ad=2.788p ps=17.08u pd=17.08u
xld180p vdd ckdummy180 vdd vdd sg13_lv_pmos w=12.4u l=0.13u as=4.216p ad=4.216p ps=25.48u pd=25.48u

* phase 270
* Input stage at fanout 2 into the middle stage. Its PMOS is narrower
* than the NMOS ratio suggests, because the drawn fingers brought this
* chain's rising output 14 ps ahead of its falling one, and no load
* moves one edge alone.
xi270n a270 ck270_in vss vss sg13_lv_nmos w=5.3u l=0.13u as=1.802p ad=1.802p ps=11.28u pd=11.28u
xi270p a270 ck270_in vdd vdd sg13_lv_pmos w=8.5u l=0.13u as=2.89p ad=2.89p ps=17.68u pd=17.68u
* middle stage, NMOS widened for the rising output edge
xm270n b270 a270 vss vss sg13_lv_nmos w=10.36u l=0.13u as=3.5224p ad=3.5224p ps=21.4u pd=21.4u
xm270p b270 a270 vdd vdd sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
* gate loads that hold this chain back to the light chains' pace
xla270n vss a270 vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xla270p vdd a270 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xlb270n vss b270 vss vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xlb270p vdd b270 vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* drivers, PMOS 2.3 times the NMOS for the flops' clocked PMOS load
xdb270n ckb270 b270 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdb270p ckb270 b270 vdd vdd sg13_lv_pmos w=31.9u l=0.13u as=10.85p ad=10.85p ps=64.48u pd=64.48u
xdt270n ck90 b270 vss vss sg13_lv_nmos w=13.86u l=0.13u as=4.7124p ad=4.7124p ps=28.4u pd=28.4u
xdt270p ck90 b270 vdd vdd sg13_lv_pmos w=31.9u l=0.13u as=10.85p ad=10.85p ps=64.48u pd=64.48u
* divider clock at fanout 4 into tx_clkdiv's ck
xck270n ckdiv b270 vss vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xck270p ckdiv b270 vdd vdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

.ends
