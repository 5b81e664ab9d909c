* tx_zcal_rep calibration replica and divider
.subckt tx_zcal_rep vdd vss vs zq rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 sel_pd en vcal vhalf

* Every replica leg is the tx_drv unit leg of its kind (1u x 7.9u rppd behind a 10u/0.13u pull-up or
* 3.4u/0.13u pull-down switch), so the code found here carries over to the driver. Gates are buffered locally and only need to settle within a word clock.

* Pull up zq for the pull-up search
xpa_ga0 ga0_b rpu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga0 ga0_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga0 ga0_b rpu0 ga0_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga0 ga0_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga0 gpua0 ga0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_ga0 gpua0 ga0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pua0 vs gpua0 pua0_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua0 pua0_mid zq vss rppd w=1u l=7.9u m=1
xpa_ga1 ga1_b rpu1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga1 ga1_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga1 ga1_b rpu1 ga1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga1 ga1_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga1 gpua1 ga1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_ga1 gpua1 ga1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pua1 vs gpua1 pua1_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=2 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua1 pua1_mid zq vss rppd w=1u l=7.9u m=2
xpa_ga2 ga2_b rpu2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga2 ga2_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga2 ga2_b rpu2 ga2_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga2 ga2_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga2 gpua2 ga2_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xni_ga2 gpua2 ga2_b vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p pd=1.32u as=0.109p ps=1.32u
xn_pua2 vs gpua2 pua2_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=4 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua2 pua2_mid zq vss rppd w=1u l=7.9u m=4
xpa_ga3 ga3_b rpu3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga3 ga3_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga3 ga3_b rpu3 ga3_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga3 ga3_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga3 gpua3 ga3_b vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xni_ga3 gpua3 ga3_b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xn_pua3 vs gpua3 pua3_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=8 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua3 pua3_mid zq vss rppd w=1u l=7.9u m=8
xpa_ga4 ga4_b rpu4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga4 ga4_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga4 ga4_b rpu4 ga4_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga4 ga4_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga4 gpua4 ga4_b vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xni_ga4 gpua4 ga4_b vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xn_pua4 vs gpua4 pua4_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=16 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua4 pua4_mid zq vss rppd w=1u l=7.9u m=16
xpa_ga5 ga5_b rpu5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_ga5 ga5_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_ga5 ga5_b rpu5 ga5_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_ga5 ga5_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_ga5 gpua5 ga5_b vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xni_ga5 gpua5 ga5_b vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xn_pua5 vs gpua5 pua5_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=32 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pua5 pua5_mid zq vss rppd w=1u l=7.9u m=32

* Pull up the junction with the held pull-up code
xpa_gb0 gb0_b rpu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb0 gb0_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb0 gb0_b rpu0 gb0_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb0 gb0_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb0 gpub0 gb0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_gb0 gpub0 gb0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pub0 vs gpub0 pub0_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub0 pub0_mid junction vss rppd w=1u l=7.9u m=1
xpa_gb1 gb1_b rpu1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb1 gb1_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb1 gb1_b rpu1 gb1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb1 gb1_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb1 gpub1 gb1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_gb1 gpub1 gb1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pub1 vs gpub1 pub1_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=2 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub1 pub1_mid junction vss rppd w=1u l=7.9u m=2
xpa_gb2 gb2_b rpu2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb2 gb2_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb2 gb2_b rpu2 gb2_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb2 gb2_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb2 gpub2 gb2_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xni_gb2 gpub2 gb2_b vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p pd=1.32u as=0.109p ps=1.32u
xn_pub2 vs gpub2 pub2_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=4 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub2 pub2_mid junction vss rppd w=1u l=7.9u m=4
xpa_gb3 gb3_b rpu3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb3 gb3_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb3 gb3_b rpu3 gb3_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb3 gb3_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb3 gpub3 gb3_b vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xni_gb3 gpub3 gb3_b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xn_pub3 vs gpub3 pub3_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=8 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub3 pub3_mid junction vss rppd w=1u l=7.9u m=8
xpa_gb4 gb4_b rpu4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb4 gb4_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb4 gb4_b rpu4 gb4_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb4 gb4_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb4 gpub4 gb4_b vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xni_gb4 gpub4 gb4_b vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xn_pub4 vs gpub4 pub4_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=16 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub4 pub4_mid junction vss rppd w=1u l=7.9u m=16
xpa_gb5 gb5_b rpu5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gb5 gb5_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gb5 gb5_b rpu5 gb5_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gb5 gb5_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gb5 gpub5 gb5_b vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xni_gb5 gpub5 gb5_b vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xn_pub5 vs gpub5 pub5_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=32 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pub5 pub5_mid junction vss rppd w=1u l=7.9u m=32

* Pull down the junction for the pull-down search
xpa_gd0 gd0_b rpd0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd0 gd0_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd0 gd0_b rpd0 gd0_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd0 gd0_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd0 gpd0 gd0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_gd0 gpd0 gd0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xr_pd0 junction pd0_mid vss rppd w=1u l=7.9u m=1
xn_pd0 pd0_mid gpd0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xpa_gd1 gd1_b rpd1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd1 gd1_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd1 gd1_b rpd1 gd1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd1 gd1_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd1 gpd1 gd1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xni_gd1 gpd1 gd1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xr_pd1 junction pd1_mid vss rppd w=1u l=7.9u m=2
xn_pd1 pd1_mid gpd1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xpa_gd2 gd2_b rpd2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd2 gd2_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd2 gd2_b rpd2 gd2_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd2 gd2_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd2 gpd2 gd2_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xni_gd2 gpd2 gd2_b vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p pd=1.32u as=0.109p ps=1.32u
xr_pd2 junction pd2_mid vss rppd w=1u l=7.9u m=4
xn_pd2 pd2_mid gpd2 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xpa_gd3 gd3_b rpd3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd3 gd3_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd3 gd3_b rpd3 gd3_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd3 gd3_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd3 gpd3 gd3_b vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xni_gd3 gpd3 gd3_b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xr_pd3 junction pd3_mid vss rppd w=1u l=7.9u m=8
xn_pd3 pd3_mid gpd3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xpa_gd4 gd4_b rpd4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd4 gd4_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd4 gd4_b rpd4 gd4_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd4 gd4_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd4 gpd4 gd4_b vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xni_gd4 gpd4 gd4_b vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 ad=0.435p pd=3.24u as=0.435p ps=3.24u
xr_pd4 junction pd4_mid vss rppd w=1u l=7.9u m=16
xn_pd4 pd4_mid gpd4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xpa_gd5 gd5_b rpd5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_gd5 gd5_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_gd5 gd5_b rpd5 gd5_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xnb_gd5 gd5_x en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpi_gd5 gpd5 gd5_b vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=2 ad=0.870p pd=5.80u as=1.741p ps=11.60u
xni_gd5 gpd5 gd5_b vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 ad=0.870p pd=5.80u as=0.870p ps=5.80u
xr_pd5 junction pd5_mid vss rppd w=1u l=7.9u m=32
xn_pd5 pd5_mid gpd5 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=32 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Divide Vs by two
* The two 19.6 kohm halves load Vs with about 11 uA. With the comparator input on vhalf the time
* constant is about 0.5 ns (9.8 kohm, 47 fF), so vhalf is within 0.1 % about 3 ns after en.
* Only the bottom end is switched, because a switch at Vs sees a lower gate drive than one at ground
* and would skew the ratio. The 10u switch adds about 0.1 % to the lower half.
xr_divtop vs vhalf vss rppd w=1u l=75u
xr_divbot vhalf div_bot vss rppd w=1u l=75u
xn_divbot div_bot en_buf vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.700p pd=11.36u as=2.550p ps=17.04u

* Buffer en and decode sel_pd
xp_enb en_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xn_enb en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_enbuf en_buf en_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xn_enbuf en_buf en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_seln sel_n sel_pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xn_seln sel_n sel_pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u

* Route zq or the junction to vcal
* NMOS carries the 30 to 230 mV node, the PMOS half only balances charge injection.
xn_tgzq zq sel_n vcal vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u
xp_tgzq zq sel_pd vcal vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u
xn_tgjn junction sel_pd vcal vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u
xp_tgjn junction sel_n vcal vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.340p pd=2.68u as=0.340p ps=2.68u

* Load the routes to the zq pad and to the comparator
cw_zq zq vss 40f
cw_junction junction vss 10f
cw_vcal vcal vss 10f
cw_vhalf vhalf vss 10f
.ends tx_zcal_rep
