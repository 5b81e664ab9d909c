* rx_term receiver termination
.subckt rx_term vdd vss rxp rxn vtc code0 code1 code2 code3 code4 code5 en

* Every leg is tx_drv's pull-down leg: a 1u x 7.9u rppd of about 2.2 kohm behind a 3.4u/0.13u switch,
* so 48 legs give 50 ohm at tt and the held code falls in the transmitter's 36 to 60 window.
* The switch sits on the vtc side, so it works at the link's common mode (31 to 225 mV) as the
* replica's switch does at its 0.2 V tap, and the rppd takes the signal swing.
* Each group's NAND and inverter drive the legs of both arrays. From group 2 up the inverters are twice
* tx_zcal_rep's for the double load, and the code only moves once a calibration, so they need no more.

* Gate group 0, 1 leg a side
xpa_g0 g0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g0 g0_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g0 g0_b code0 g0_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g0 g0_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g0 g0 g0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_g0 g0 g0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xr_p0 rxp p0_mid vss rppd w=1u l=7.9u m=1
xn_p0 p0_mid g0 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n0 rxn n0_mid vss rppd w=1u l=7.9u m=1
xn_n0 n0_mid g0 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Gate group 1, 2 legs a side
xpa_g1 g1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g1 g1_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g1 g1_b code1 g1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g1 g1_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g1 g1 g1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_g1 g1 g1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xr_p1 rxp p1_mid vss rppd w=1u l=7.9u m=2
xn_p1 p1_mid g1 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n1 rxn n1_mid vss rppd w=1u l=7.9u m=2
xn_n1 n1_mid g1 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Gate group 2, 4 legs a side
xpa_g2 g2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g2 g2_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g2 g2_b code2 g2_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g2 g2_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g2 g2 g2_b vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xni_g2 g2 g2_b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xr_p2 rxp p2_mid vss rppd w=1u l=7.9u m=4
xn_p2 p2_mid g2 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n2 rxn n2_mid vss rppd w=1u l=7.9u m=4
xn_n2 n2_mid g2 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Gate group 3, 8 legs a side
xpa_g3 g3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g3 g3_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g3 g3_b code3 g3_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g3 g3_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g3 g3 g3_b vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xni_g3 g3 g3_b vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xr_p3 rxp p3_mid vss rppd w=1u l=7.9u m=8
xn_p3 p3_mid g3 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n3 rxn n3_mid vss rppd w=1u l=7.9u m=8
xn_n3 n3_mid g3 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Gate group 4, 16 legs a side
xpa_g4 g4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g4 g4_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g4 g4_b code4 g4_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g4 g4_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g4 g4 g4_b vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xni_g4 g4 g4_b vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xr_p4 rxp p4_mid vss rppd w=1u l=7.9u m=16
xn_p4 p4_mid g4 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n4 rxn n4_mid vss rppd w=1u l=7.9u m=16
xn_n4 n4_mid g4 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Gate group 5, 32 legs a side
xpa_g5 g5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_g5 g5_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_g5 g5_b code5 g5_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_g5 g5_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_g5 g5 g5_b vdd vdd sg13_lv_pmos w=10.24u l=0.13u ng=2 ad=1.741p pd=10.92u as=3.482p ps=21.84u
xni_g5 g5 g5_b vss vss sg13_lv_nmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xr_p5 rxp p5_mid vss rppd w=1u l=7.9u m=32
xn_p5 p5_mid g5 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=32 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_n5 rxn n5_mid vss rppd w=1u l=7.9u m=32
xn_n5 n5_mid g5 vtc vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=32 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Decouple the common node
* 20 pF keeps vtc under 7 ohm at 1.2 GHz against the 25 ohm of the two sides in parallel.
xc_vtc vtc vss cap_cmim w=36.5u l=36.5u m=10

* Load the routes to the pads
cw_rxp rxp vss 20f
cw_rxn rxn vss 20f
cw_vtc vtc vss 20f
.ends rx_term
