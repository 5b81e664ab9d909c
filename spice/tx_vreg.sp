* tx_vreg driver supply regulator

.subckt tx_vreg vdd vss vref c0 c1 c2 c3 c4 en bleed vs

* invert code and enable
xmic0n c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic0p c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmic1n c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic1p c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmic2n c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic2p c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmic3n c3b c3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic3p c3b c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmic4n c4b c4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmic4p c4b c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* string, 48 units from vref to sbot
xru1 s1 sbot vss rppd w=0.5u l=19u
xru2 s2 s1 vss rppd w=0.5u l=19u
xru3 s3 s2 vss rppd w=0.5u l=19u
xru4 s4 s3 vss rppd w=0.5u l=19u
xru5 s5 s4 vss rppd w=0.5u l=19u
xru6 s6 s5 vss rppd w=0.5u l=19u
xru7 s7 s6 vss rppd w=0.5u l=19u
xru8 s8 s7 vss rppd w=0.5u l=19u
xru9 s9 s8 vss rppd w=0.5u l=19u
xru10 s10 s9 vss rppd w=0.5u l=19u
xru11 s11 s10 vss rppd w=0.5u l=19u
xru12 s12 s11 vss rppd w=0.5u l=19u
xru13 s13 s12 vss rppd w=0.5u l=19u
xru14 s14 s13 vss rppd w=0.5u l=19u
xru15 s15 s14 vss rppd w=0.5u l=19u
xru16 s16 s15 vss rppd w=0.5u l=19u
xru17 s17 s16 vss rppd w=0.5u l=19u
xru18 s18 s17 vss rppd w=0.5u l=19u
xru19 s19 s18 vss rppd w=0.5u l=19u
xru20 s20 s19 vss rppd w=0.5u l=19u
xru21 s21 s20 vss rppd w=0.5u l=19u
xru22 s22 s21 vss rppd w=0.5u l=19u
xru23 s23 s22 vss rppd w=0.5u l=19u
xru24 s24 s23 vss rppd w=0.5u l=19u
xru25 s25 s24 vss rppd w=0.5u l=19u
xru26 s26 s25 vss rppd w=0.5u l=19u
xru27 s27 s26 vss rppd w=0.5u l=19u
xru28 s28 s27 vss rppd w=0.5u l=19u
xru29 s29 s28 vss rppd w=0.5u l=19u
xru30 s30 s29 vss rppd w=0.5u l=19u
xru31 s31 s30 vss rppd w=0.5u l=19u
xru32 s32 s31 vss rppd w=0.5u l=19u
xru33 s33 s32 vss rppd w=0.5u l=19u
xru34 s34 s33 vss rppd w=0.5u l=19u
xru35 s35 s34 vss rppd w=0.5u l=19u
xru36 s36 s35 vss rppd w=0.5u l=19u
xru37 s37 s36 vss rppd w=0.5u l=19u
xru38 s38 s37 vss rppd w=0.5u l=19u
xru39 s39 s38 vss rppd w=0.5u l=19u
xru40 s40 s39 vss rppd w=0.5u l=19u
xru41 s41 s40 vss rppd w=0.5u l=19u
xru42 s42 s41 vss rppd w=0.5u l=19u
xru43 s43 s42 vss rppd w=0.5u l=19u
xru44 s44 s43 vss rppd w=0.5u l=19u
xru45 s45 s44 vss rppd w=0.5u l=19u
xru46 s46 s45 vss rppd w=0.5u l=19u
xru47 s47 s46 vss rppd w=0.5u l=19u
xru48 vref s47 vss rppd w=0.5u l=19u

* tap select, bit 0
xmn0_0 s5 c0b a0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_0 s5 c0 a0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_1 s6 c0 a0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_1 s6 c0b a0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_2 s7 c0b a1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_2 s7 c0 a1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_3 s8 c0 a1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_3 s8 c0b a1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_4 s9 c0b a2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_4 s9 c0 a2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_5 s10 c0 a2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_5 s10 c0b a2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_6 s11 c0b a3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_6 s11 c0 a3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_7 s12 c0 a3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_7 s12 c0b a3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_8 s13 c0b a4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_8 s13 c0 a4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_9 s14 c0 a4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_9 s14 c0b a4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_10 s15 c0b a5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_10 s15 c0 a5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_11 s16 c0 a5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_11 s16 c0b a5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_12 s17 c0b a6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_12 s17 c0 a6 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_13 s18 c0 a6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_13 s18 c0b a6 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_14 s19 c0b a7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_14 s19 c0 a7 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_15 s20 c0 a7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_15 s20 c0b a7 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_16 s21 c0b a8 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_16 s21 c0 a8 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_17 s22 c0 a8 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_17 s22 c0b a8 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_18 s23 c0b a9 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_18 s23 c0 a9 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_19 s24 c0 a9 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_19 s24 c0b a9 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_20 s25 c0b a10 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_20 s25 c0 a10 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_21 s26 c0 a10 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_21 s26 c0b a10 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_22 s27 c0b a11 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_22 s27 c0 a11 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_23 s28 c0 a11 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_23 s28 c0b a11 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_24 s29 c0b a12 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_24 s29 c0 a12 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_25 s30 c0 a12 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_25 s30 c0b a12 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_26 s31 c0b a13 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_26 s31 c0 a13 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_27 s32 c0 a13 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_27 s32 c0b a13 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_28 s33 c0b a14 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_28 s33 c0 a14 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_29 s34 c0 a14 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_29 s34 c0b a14 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_30 s35 c0b a15 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_30 s35 c0 a15 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0_31 s36 c0 a15 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0_31 s36 c0b a15 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap select, bit 1
xmn1_0 a0 c1b b0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_0 a0 c1 b0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_1 a1 c1 b0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_1 a1 c1b b0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_2 a2 c1b b1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_2 a2 c1 b1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_3 a3 c1 b1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_3 a3 c1b b1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_4 a4 c1b b2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_4 a4 c1 b2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_5 a5 c1 b2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_5 a5 c1b b2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_6 a6 c1b b3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_6 a6 c1 b3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_7 a7 c1 b3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_7 a7 c1b b3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_8 a8 c1b b4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_8 a8 c1 b4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_9 a9 c1 b4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_9 a9 c1b b4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_10 a10 c1b b5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_10 a10 c1 b5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_11 a11 c1 b5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_11 a11 c1b b5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_12 a12 c1b b6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_12 a12 c1 b6 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_13 a13 c1 b6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_13 a13 c1b b6 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_14 a14 c1b b7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_14 a14 c1 b7 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1_15 a15 c1 b7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1_15 a15 c1b b7 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap select, bit 2
xmn2_0 b0 c2b d0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_0 b0 c2 d0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_1 b1 c2 d0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_1 b1 c2b d0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_2 b2 c2b d1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_2 b2 c2 d1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_3 b3 c2 d1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_3 b3 c2b d1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_4 b4 c2b d2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_4 b4 c2 d2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_5 b5 c2 d2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_5 b5 c2b d2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_6 b6 c2b d3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_6 b6 c2 d3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2_7 b7 c2 d3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2_7 b7 c2b d3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap select, bit 3
xmn3_0 d0 c3b e0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3_0 d0 c3 e0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3_1 d1 c3 e0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3_1 d1 c3b e0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3_2 d2 c3b e1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3_2 d2 c3 e1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3_3 d3 c3 e1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3_3 d3 c3b e1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap select, bit 4
xmn4_0 e0 c4b ref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4_0 e0 c4 ref vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4_1 e1 c4 ref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4_1 e1 c4b ref vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate string off
* Wide so that its drop stays under 0.3 % of the code 0 tap
xmsbot sbot en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u


* bias current
xmb1 pb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for mirror matching
xrb pb rbn vss rppd w=0.5u l=250u $ about 5 uA at tt
xmbe rbn en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmboff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2 nb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 nb nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3off nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* error amplifier
xmtail tail pb vdd vdd sg13_lv_pmos w=2u l=1u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 38 uA, sets the proportional gain with rz
* Bulk on vdd raises the pair's Vgs, so that ea can still reach the gate driver's level at code 0.
xm1a da ref tail vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ moderate inversion, 0.2 mS
xm1b ea fb tail vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ moderate inversion, 0.2 mS
xm3a da da vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate area keeps the mirror pole high
xm3b ea da vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate area keeps the mirror pole high
xmeaoff ea enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense vs
* The series resistor lets a testbench hold fb through a large capacitor to open the loop.
xrfb vs fb vss rppd w=2u l=4u $ about 0.6 kohm, small beside the decap impedance at the crossover

* lag network
xrz ea ez vss rppd w=1u l=36u $ 10 kohm, proportional gain of about 2
xcz ez vss cap_cmim w=54.2u l=54.2u $ 4.4 pF, zero near 3.6 MHz under the no-load crossover

* servo
* A slow second amplifier trims the main amplifier's output, because the main stage alone
* has a gain of about 25 and left code 0 several percent high.
xmtail2 tail2 pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.2 uA
xm5a sv ref tail2 vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5b ds fb tail2 vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6a sv ds vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for gain
xm6b ds ds vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for gain
xcs sv vss cap_cmim w=36.5u l=36.5u $ 2 pF, servo crossover near 1 MHz
xms ea sv vss vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ density of xm6b at 5 uA, so sv rests near ds
xmsrc ea pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA that xms takes back
xmsvoff sv enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* servo preset
* For 200 to 400 ns after en, sv is held at the gate voltage of a 4x copy of xms that carries
* 4x the xmsrc current, which is where sv rests with no trim. Charged through the servo
* itself from 0 V, sv took over 2 us, longer than the default settle step.
xmdly den pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.2 uA
xcdly den vss cap_cmim w=18.3u l=18.3u $ 0.5 pF
xmdlyoff den enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* window from en until den crosses the NOR threshold
xmpre1p prem enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpre2p pre den prem vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpre1n pre enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpre2n pre den vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpreinvp preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpreinvn preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preset level
* The feed is cut by preb, not by the slow den, because a feed that faded with den pulled
* pc 30 mV low just before the release.
xmpcs pcs pb vdd vdd sg13_lv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4x xmsrc
xmpcsw pc preb pcs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpcd pc pc vss vss sg13_lv_nmos w=6u l=1u m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 4x xms
xmpsw sv pre pc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate driver
xmg pg ea vss vss sg13_lv_nmos w=5u l=0.13u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sinks 0.7 mA at a 6 mA load
* The pull-up sets the gate impedance at light load, where the pass device's drain-induced
* barrier lowering leaves the diode with only a few uA.
xrpu vdd pg vss rppd w=1u l=18u $ 5 kohm, also keeps xmg near 70 uA at no load

* pass device and its 1:10 mirror
xmd pg pg vdd vdd sg13_lv_pmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1:10, so the diode still carries a few uA at no load
xmpgoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpass vs pg vdd vdd sg13_lv_pmos w=6u l=0.13u m=20 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 mA at code 31 at ss_hot, least gate area

* minimum load
xmml vs nb vss vss sg13_lv_nmos w=2u l=1u m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 uA holds the pass device out of cut-off

* release sink
* A two-unit replica of the pass device flags a pass current under about 5 uA,
* which only happens after a load release, and the sink then pulls vs down.
xmrep rx pg vdd vdd sg13_lv_pmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two pass units
xmrref rx nb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.3 uA trip current, far under the no-load level
xmrxoff rx en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsk1p sk1 rx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsk2p sk rx sk1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsk1n sk rx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsk2n sk enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsink vs sk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 1 mA at 400 mV

* bleed
xrbl vs bln vss rppd w=2u l=15u $ about 2 kohm
xmbl bln bleed vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decoupling, 16 x 12.4 pF
xdec vs vss cap_cmim w=91u l=91u m=16 $ 199 pF sets the first nanoseconds of a load step

* wire loads
cw_vs vs vss 60f
cw_ref ref vss 20f
cw_pg pg vss 30f
cw_ea ea vss 10f

.ends tx_vreg
