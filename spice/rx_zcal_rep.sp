* rx_zcal_rep receiver calibration replica
.subckt rx_zcal_rep vdd vss vref zq code0 code1 code2 code3 code4 code5 en vcal vhalf

* Buffer en
xp_enb en_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xn_enb en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_enbuf en_buf en_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xn_enbuf en_buf en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u

* Bias the amplifier tail, about 20 uA at tt
xp_bias bias_top en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u
xr_bias bias_top nbias vss rppd w=0.5u l=62u $ 32 kohm over the diode's Vgs
xn_bias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.680p pd=4.68u as=0.680p ps=4.68u
xn_biasoff nbias en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u

* Regulate the rail at vref
* An NMOS pair works at 0.6 V, which a 0.2 V input would not allow, so the loop holds the rail at vref
* and the tap resistor below it sets the replica's top near 0.2 V.
xn_tail tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.680p pd=4.68u as=0.680p ps=4.68u $ mirrors the bias one to one
xn_inref ota_out vref tail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.360p pd=8.68u as=1.360p ps=8.68u $ long L for gain, the rail sits 2 to 3 % under vref
xn_infb ota_fb rail tail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.360p pd=8.68u as=1.360p ps=8.68u
xp_ld ota_fb ota_fb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.360p pd=8.68u as=1.360p ps=8.68u
xp_lo ota_out ota_fb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.360p pd=8.68u as=1.360p ps=8.68u
xp_off ota_out en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u $ holds the pass device off with en low
xc_comp ota_out vdd cap_cmim w=18.3u l=18.3u $ 0.5 pF sets the loop's dominant pole
xp_pass rail ota_out vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=10.200p pd=64.08u as=11.900p ps=74.76u $ 2 mA with its gate at 0.33 V or more at ss_cold, 20u railed the amplifier at tt

* Tap the replica's top from the rail
* Eleven unit rppd in parallel, about 200 ohm, put the top near 0.2 V with 100 ohm below it.
xr_tap rail top vss rppd w=1u l=7.9u m=11

* Replica legs
* Each is the termination's leg with its switch on the top side, so the switch sits near 0.2 V as
* the termination's sits at the link's common mode.
xpa_g0 g0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g0 g0_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g0 g0_b code0 g0_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g0 g0_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g0 g0 g0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_g0 g0 g0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_r0 r0_mid g0 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r0 r0_mid zq vss rppd w=1u l=7.9u m=1
xpa_g1 g1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g1 g1_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g1 g1_b code1 g1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g1 g1_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g1 g1 g1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_g1 g1 g1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_r1 r1_mid g1 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r1 r1_mid zq vss rppd w=1u l=7.9u m=2
xpa_g2 g2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g2 g2_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g2 g2_b code2 g2_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g2 g2_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g2 g2 g2_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xni_g2 g2 g2_b vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p pd=1.32u as=0.109p ps=1.32u
xn_r2 r2_mid g2 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r2 r2_mid zq vss rppd w=1u l=7.9u m=4
xpa_g3 g3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g3 g3_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g3 g3_b code3 g3_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g3 g3_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g3 g3 g3_b vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xni_g3 g3 g3_b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xn_r3 r3_mid g3 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r3 r3_mid zq vss rppd w=1u l=7.9u m=8
xpa_g4 g4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g4 g4_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g4 g4_b code4 g4_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g4 g4_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g4 g4 g4_b vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xni_g4 g4 g4_b vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xn_r4 r4_mid g4 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r4 r4_mid zq vss rppd w=1u l=7.9u m=16
xpa_g5 g5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g5 g5_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g5 g5_b code5 g5_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g5 g5_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g5 g5 g5_b vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xni_g5 g5 g5_b vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xn_r5 r5_mid g5 top vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=32 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_r5 r5_mid zq vss rppd w=1u l=7.9u m=32

* Halve the top
* vhalf divides the top itself, so the tap's own error drops out. Two 10 kohm halves settle with the
* comparator's 1 pF input in about 7 ns, and the bottom switch adds about 0.3 % to the lower half.
xr_divtop top vhalf vss rppd w=1u l=36u
xr_divbot vhalf div_bot vss rppd w=1u l=36u
xn_divbot div_bot en_buf vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.700p pd=11.36u as=2.550p ps=17.04u

* Pass zq to the comparator
xn_cal zq en_buf vcal vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u $ about 0.4 ns into the comparator's 1 pF

* Load the routes to the zq pad and to the comparator
cw_zq zq vss 40f
cw_top top vss 20f
cw_vcal vcal vss 10f
cw_vhalf vhalf vss 10f
.ends rx_zcal_rep
