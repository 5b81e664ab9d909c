* tx_predrv one side pre-driver
.subckt tx_predrv vdd vss dm dmb dp dpb hs_en
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4

* Gate dm with hs_en and buffer it onto the main bus
xp_dm_nand dm_nand dm vdd vdd sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.636p pd=4.42u as=0.636p ps=4.42u $ small data input load
xpe_dm_nand dm_nand hs_en vdd vdd sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.636p pd=4.42u as=0.636p ps=4.42u
xn_dm_nand dm_nand dm dm_stack vss sg13_lv_nmos w=1.49u l=0.13u ng=1 ad=0.507p pd=3.66u as=0.507p ps=3.66u $ data next to the output
xne_dm_nand dm_stack hs_en vss vss sg13_lv_nmos w=1.49u l=0.13u ng=1 ad=0.507p pd=3.66u as=0.507p ps=3.66u
xp_dm_buf dm_buf dm_nand vdd vdd sg13_lv_pmos w=7.75u l=0.13u ng=4 ad=1.318p pd=9.11u as=1.976p ps=13.66u $ balances rise and fall delay
xn_dm_buf dm_buf dm_nand vss vss sg13_lv_nmos w=3.74u l=0.13u ng=2 ad=0.636p pd=4.42u as=1.272p ps=8.84u $ fan-out of about 4
xp_dm_bus dm_bus_b dm_buf vdd vdd sg13_lv_pmos w=46.19u l=0.13u ng=16 ad=7.852p pd=51.63u as=8.834p ps=58.08u $ balances rise and fall delay
xn_dm_bus dm_bus_b dm_buf vss vss sg13_lv_nmos w=14.95u l=0.13u ng=6 ad=2.542p pd=16.99u as=3.389p ps=22.65u $ drives every group of the bus

* Gate dmb with hs_en and buffer it onto the main bus
xp_dmb_nand dmb_nand dmb vdd vdd sg13_lv_pmos w=2.17u l=0.13u ng=1 ad=0.738p pd=5.02u as=0.738p ps=5.02u $ small data input load
xpe_dmb_nand dmb_nand hs_en vdd vdd sg13_lv_pmos w=2.17u l=0.13u ng=1 ad=0.738p pd=5.02u as=0.738p ps=5.02u
xn_dmb_nand dmb_nand dmb dmb_stack vss sg13_lv_nmos w=1.74u l=0.13u ng=1 ad=0.592p pd=4.16u as=0.592p ps=4.16u $ data next to the output
xne_dmb_nand dmb_stack hs_en vss vss sg13_lv_nmos w=1.74u l=0.13u ng=1 ad=0.592p pd=4.16u as=0.592p ps=4.16u
xp_dmb_buf dmb_buf dmb_nand vdd vdd sg13_lv_pmos w=9.01u l=0.13u ng=4 ad=1.532p pd=10.37u as=2.298p ps=15.55u $ balances rise and fall delay
xn_dmb_buf dmb_buf dmb_nand vss vss sg13_lv_nmos w=4.34u l=0.13u ng=2 ad=0.738p pd=5.02u as=1.476p ps=10.04u $ fan-out of about 4
xp_dmb_bus dmb_bus_b dmb_buf vdd vdd sg13_lv_pmos w=53.68u l=0.13u ng=18 ad=9.126p pd=59.80u as=10.140p ps=66.44u $ balances rise and fall delay
xn_dmb_bus dmb_bus_b dmb_buf vss vss sg13_lv_nmos w=17.37u l=0.13u ng=6 ad=2.953p pd=19.41u as=3.937p ps=25.88u $ drives every group of the bus

* Gate dp with hs_en and buffer it onto the post bus
xp_dp_nand dp_nand dp vdd vdd sg13_lv_pmos w=1.34u l=0.13u ng=1 ad=0.456p pd=3.36u as=0.456p ps=3.36u $ small data input load
xpe_dp_nand dp_nand hs_en vdd vdd sg13_lv_pmos w=1.34u l=0.13u ng=1 ad=0.456p pd=3.36u as=0.456p ps=3.36u
xn_dp_nand dp_nand dp dp_stack vss sg13_lv_nmos w=1.07u l=0.13u ng=1 ad=0.364p pd=2.82u as=0.364p ps=2.82u $ data next to the output
xne_dp_nand dp_stack hs_en vss vss sg13_lv_nmos w=1.07u l=0.13u ng=1 ad=0.364p pd=2.82u as=0.364p ps=2.82u
xp_dp_buf dp_buf dp_nand vdd vdd sg13_lv_pmos w=5.78u l=0.13u ng=2 ad=0.983p pd=6.46u as=1.965p ps=12.92u $ balances rise and fall delay
xn_dp_buf dp_buf dp_nand vss vss sg13_lv_nmos w=2.68u l=0.13u ng=1 ad=0.911p pd=6.04u as=0.911p ps=6.04u $ fan-out of about 4
xp_dp_bus dp_bus_b dp_buf vdd vdd sg13_lv_pmos w=31.69u l=0.13u ng=12 ad=5.387p pd=35.77u as=6.285p ps=41.73u $ balances rise and fall delay
xn_dp_bus dp_bus_b dp_buf vss vss sg13_lv_nmos w=10.71u l=0.13u ng=4 ad=1.821p pd=12.07u as=2.731p ps=18.11u $ drives every group of the bus

* Gate dpb with hs_en and buffer it onto the post bus
xp_dpb_nand dpb_nand dpb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.394p pd=3.00u as=0.394p ps=3.00u $ small data input load
xpe_dpb_nand dpb_nand hs_en vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.394p pd=3.00u as=0.394p ps=3.00u
xn_dpb_nand dpb_nand dpb dpb_stack vss sg13_lv_nmos w=0.92u l=0.13u ng=1 ad=0.313p pd=2.52u as=0.313p ps=2.52u $ data next to the output
xne_dpb_nand dpb_stack hs_en vss vss sg13_lv_nmos w=0.92u l=0.13u ng=1 ad=0.313p pd=2.52u as=0.313p ps=2.52u
xp_dpb_buf dpb_buf dpb_nand vdd vdd sg13_lv_pmos w=4.99u l=0.13u ng=2 ad=0.848p pd=5.67u as=1.697p ps=11.34u $ balances rise and fall delay
xn_dpb_buf dpb_buf dpb_nand vss vss sg13_lv_nmos w=2.31u l=0.13u ng=1 ad=0.785p pd=5.30u as=0.785p ps=5.30u $ fan-out of about 4
xp_dpb_bus dpb_bus_b dpb_buf vdd vdd sg13_lv_pmos w=27.36u l=0.13u ng=10 ad=4.651p pd=30.76u as=5.581p ps=36.91u $ balances rise and fall delay
xn_dpb_bus dpb_bus_b dpb_buf vss vss sg13_lv_nmos w=9.24u l=0.13u ng=4 ad=1.571p pd=10.60u as=2.356p ps=15.90u $ drives every group of the bus

* Drive main pull-up gates from the dm bus
* The code PMOS sits next to vdd and stays on, so the stack midpoint is precharged and only the
* data PMOS switches. A code change reaches the gate through the minimum code inverter in a few ns.
xp_mup0_code mup0_b mup0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup0_code mup0_b mup0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup0_en gmup0_mid mup0_b vdd vdd sg13_lv_pmos w=10.59u l=0.13u ng=4 ad=1.800p pd=11.95u as=2.700p ps=17.92u $ static, wide to spare the bus load
xp_mup0_data gmup0 dm_bus_b gmup0_mid vdd sg13_lv_pmos w=4.24u l=0.13u ng=2 ad=0.721p pd=4.92u as=1.442p ps=9.84u $ stacked, so several times the NMOS
xn_mup0_data gmup0 dm_bus_b vss vss sg13_lv_nmos w=0.96u l=0.13u ng=1 ad=0.326p pd=2.60u as=0.326p ps=2.60u $ 1 leg plus route
xn_mup0_off gmup0 mup0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ holds a disabled gate low
xp_mup1_code mup1_b mup1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup1_code mup1_b mup1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup1_en gmup1_mid mup1_b vdd vdd sg13_lv_pmos w=16.64u l=0.13u ng=6 ad=2.829p pd=18.68u as=3.772p ps=24.91u $ static, wide to spare the bus load
xp_mup1_data gmup1 dm_bus_b gmup1_mid vdd sg13_lv_pmos w=6.66u l=0.13u ng=4 ad=1.132p pd=8.02u as=1.698p ps=12.03u $ stacked, so several times the NMOS
xn_mup1_data gmup1 dm_bus_b vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1 ad=0.513p pd=3.70u as=0.513p ps=3.70u $ 2 legs plus route
xn_mup1_off gmup1 mup1_b vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.129p pd=1.44u as=0.129p ps=1.44u $ holds a disabled gate low
xp_mup2_code mup2_b mup2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup2_code mup2_b mup2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup2_en gmup2_mid mup2_b vdd vdd sg13_lv_pmos w=28.74u l=0.13u ng=10 ad=4.886p pd=32.14u as=5.863p ps=38.57u $ static, wide to spare the bus load
xp_mup2_data gmup2 dm_bus_b gmup2_mid vdd sg13_lv_pmos w=11.5u l=0.13u ng=4 ad=1.955p pd=12.86u as=2.933p ps=19.29u $ stacked, so several times the NMOS
xn_mup2_data gmup2 dm_bus_b vss vss sg13_lv_nmos w=2.61u l=0.13u ng=1 ad=0.887p pd=5.90u as=0.887p ps=5.90u $ 4 legs plus route
xn_mup2_off gmup2 mup2_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p pd=1.98u as=0.221p ps=1.98u $ holds a disabled gate low
xp_mup3_code mup3_b mup3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup3_code mup3_b mup3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup3_en gmup3_mid mup3_b vdd vdd sg13_lv_pmos w=52.94u l=0.13u ng=18 ad=9.000p pd=59.06u as=10.000p ps=65.62u $ static, wide to spare the bus load
xp_mup3_data gmup3 dm_bus_b gmup3_mid vdd sg13_lv_pmos w=21.18u l=0.13u ng=8 ad=3.601p pd=23.90u as=4.501p ps=29.88u $ stacked, so several times the NMOS
xn_mup3_data gmup3 dm_bus_b vss vss sg13_lv_nmos w=4.81u l=0.13u ng=2 ad=0.818p pd=5.49u as=1.635p ps=10.98u $ 8 legs plus route
xn_mup3_off gmup3 mup3_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u $ holds a disabled gate low
xp_mup4_code mup4_b mup4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup4_code mup4_b mup4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup4_en gmup4_mid mup4_b vdd vdd sg13_lv_pmos w=101.34u l=0.13u ng=34 ad=17.228p pd=112.90u as=18.241p ps=119.54u $ static, wide to spare the bus load
xp_mup4_data gmup4 dm_bus_b gmup4_mid vdd sg13_lv_pmos w=40.54u l=0.13u ng=14 ad=6.892p pd=45.30u as=7.876p ps=51.77u $ stacked, so several times the NMOS
xn_mup4_data gmup4 dm_bus_b vss vss sg13_lv_nmos w=9.21u l=0.13u ng=4 ad=1.566p pd=10.57u as=2.349p ps=15.86u $ 16 legs plus route
xn_mup4_off gmup4 mup4_b vss vss sg13_lv_nmos w=2.3u l=0.13u ng=1 ad=0.782p pd=5.28u as=0.782p ps=5.28u $ holds a disabled gate low
xp_mup5_code mup5_b mup5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mup5_code mup5_b mup5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mup5_en gmup5_mid mup5_b vdd vdd sg13_lv_pmos w=198.14u l=0.13u ng=68 ad=33.684p pd=221.26u as=34.674p ps=227.77u $ static, wide to spare the bus load
xp_mup5_data gmup5 dm_bus_b gmup5_mid vdd sg13_lv_pmos w=79.26u l=0.13u ng=28 ad=13.474p pd=88.78u as=14.437p ps=95.12u $ stacked, so several times the NMOS
xn_mup5_data gmup5 dm_bus_b vss vss sg13_lv_nmos w=18.01u l=0.13u ng=8 ad=3.062p pd=20.73u as=3.827p ps=25.91u $ 32 legs plus route
xn_mup5_off gmup5 mup5_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.765p pd=5.18u as=1.530p ps=10.36u $ holds a disabled gate low

* Drive post pull-up gates from the dpb bus
xp_pup0_code pup0_b pup0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pup0_code pup0_b pup0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pup0_en gpup0_mid pup0_b vdd vdd sg13_lv_pmos w=10.59u l=0.13u ng=4 ad=1.800p pd=11.95u as=2.700p ps=17.92u $ static, wide to spare the bus load
xp_pup0_data gpup0 dpb_bus_b gpup0_mid vdd sg13_lv_pmos w=4.24u l=0.13u ng=2 ad=0.721p pd=4.92u as=1.442p ps=9.84u $ stacked, so several times the NMOS
xn_pup0_data gpup0 dpb_bus_b vss vss sg13_lv_nmos w=0.96u l=0.13u ng=1 ad=0.326p pd=2.60u as=0.326p ps=2.60u $ 1 leg plus route
xn_pup0_off gpup0 pup0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ holds a disabled gate low
xp_pup1_code pup1_b pup1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pup1_code pup1_b pup1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pup1_en gpup1_mid pup1_b vdd vdd sg13_lv_pmos w=16.64u l=0.13u ng=6 ad=2.829p pd=18.68u as=3.772p ps=24.91u $ static, wide to spare the bus load
xp_pup1_data gpup1 dpb_bus_b gpup1_mid vdd sg13_lv_pmos w=6.66u l=0.13u ng=4 ad=1.132p pd=8.02u as=1.698p ps=12.03u $ stacked, so several times the NMOS
xn_pup1_data gpup1 dpb_bus_b vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1 ad=0.513p pd=3.70u as=0.513p ps=3.70u $ 2 legs plus route
xn_pup1_off gpup1 pup1_b vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1 ad=0.129p pd=1.44u as=0.129p ps=1.44u $ holds a disabled gate low
xp_pup2_code pup2_b pup2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pup2_code pup2_b pup2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pup2_en gpup2_mid pup2_b vdd vdd sg13_lv_pmos w=28.74u l=0.13u ng=10 ad=4.886p pd=32.14u as=5.863p ps=38.57u $ static, wide to spare the bus load
xp_pup2_data gpup2 dpb_bus_b gpup2_mid vdd sg13_lv_pmos w=11.5u l=0.13u ng=4 ad=1.955p pd=12.86u as=2.933p ps=19.29u $ stacked, so several times the NMOS
xn_pup2_data gpup2 dpb_bus_b vss vss sg13_lv_nmos w=2.61u l=0.13u ng=1 ad=0.887p pd=5.90u as=0.887p ps=5.90u $ 4 legs plus route
xn_pup2_off gpup2 pup2_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p pd=1.98u as=0.221p ps=1.98u $ holds a disabled gate low
xp_pup3_code pup3_b pup3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pup3_code pup3_b pup3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pup3_en gpup3_mid pup3_b vdd vdd sg13_lv_pmos w=52.94u l=0.13u ng=18 ad=9.000p pd=59.06u as=10.000p ps=65.62u $ static, wide to spare the bus load
xp_pup3_data gpup3 dpb_bus_b gpup3_mid vdd sg13_lv_pmos w=21.18u l=0.13u ng=8 ad=3.601p pd=23.90u as=4.501p ps=29.88u $ stacked, so several times the NMOS
xn_pup3_data gpup3 dpb_bus_b vss vss sg13_lv_nmos w=4.81u l=0.13u ng=2 ad=0.818p pd=5.49u as=1.635p ps=10.98u $ 8 legs plus route
xn_pup3_off gpup3 pup3_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u $ holds a disabled gate low
xp_pup4_code pup4_b pup4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pup4_code pup4_b pup4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pup4_en gpup4_mid pup4_b vdd vdd sg13_lv_pmos w=101.34u l=0.13u ng=34 ad=17.228p pd=112.90u as=18.241p ps=119.54u $ static, wide to spare the bus load
xp_pup4_data gpup4 dpb_bus_b gpup4_mid vdd sg13_lv_pmos w=40.54u l=0.13u ng=14 ad=6.892p pd=45.30u as=7.876p ps=51.77u $ stacked, so several times the NMOS
xn_pup4_data gpup4 dpb_bus_b vss vss sg13_lv_nmos w=9.21u l=0.13u ng=4 ad=1.566p pd=10.57u as=2.349p ps=15.86u $ 16 legs plus route
xn_pup4_off gpup4 pup4_b vss vss sg13_lv_nmos w=2.3u l=0.13u ng=1 ad=0.782p pd=5.28u as=0.782p ps=5.28u $ holds a disabled gate low

* Drive main pull-down gates from the dmb bus
xp_mdn0_code mdn0_b mdn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn0_code mdn0_b mdn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn0_en gmdn0_mid mdn0_b vdd vdd sg13_lv_pmos w=12.25u l=0.13u ng=6 ad=2.083p pd=14.29u as=2.777p ps=19.05u $ static, wide to spare the bus load
xp_mdn0_data gmdn0 dmb_bus_b gmdn0_mid vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u $ stacked, so several times the NMOS
xn_mdn0_data gmdn0 dmb_bus_b vss vss sg13_lv_nmos w=1.22u l=0.13u ng=1 ad=0.415p pd=3.12u as=0.415p ps=3.12u $ 1 leg plus route
xn_mdn0_off gmdn0 mdn0_b vss vss sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.105p pd=1.30u as=0.105p ps=1.30u $ holds a disabled gate low
xp_mdn1_code mdn1_b mdn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn1_code mdn1_b mdn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn1_en gmdn1_mid mdn1_b vdd vdd sg13_lv_pmos w=19.25u l=0.13u ng=8 ad=3.273p pd=21.97u as=4.091p ps=27.46u $ static, wide to spare the bus load
xp_mdn1_data gmdn1 dmb_bus_b gmdn1_mid vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 ad=1.309p pd=9.06u as=1.964p ps=13.59u $ stacked, so several times the NMOS
xn_mdn1_data gmdn1 dmb_bus_b vss vss sg13_lv_nmos w=1.92u l=0.13u ng=1 ad=0.653p pd=4.52u as=0.653p ps=4.52u $ 2 legs plus route
xn_mdn1_off gmdn1 mdn1_b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 ad=0.163p pd=1.64u as=0.163p ps=1.64u $ holds a disabled gate low
xp_mdn2_code mdn2_b mdn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn2_code mdn2_b mdn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn2_en gmdn2_mid mdn2_b vdd vdd sg13_lv_pmos w=33.25u l=0.13u ng=12 ad=5.653p pd=37.33u as=6.595p ps=43.55u $ static, wide to spare the bus load
xp_mdn2_data gmdn2 dmb_bus_b gmdn2_mid vdd sg13_lv_pmos w=13.3u l=0.13u ng=6 ad=2.261p pd=15.34u as=3.015p ps=20.45u $ stacked, so several times the NMOS
xn_mdn2_data gmdn2 dmb_bus_b vss vss sg13_lv_nmos w=3.32u l=0.13u ng=2 ad=0.564p pd=4.00u as=1.129p ps=8.00u $ 4 legs plus route
xn_mdn2_off gmdn2 mdn2_b vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 ad=0.282p pd=2.34u as=0.282p ps=2.34u $ holds a disabled gate low
xp_mdn3_code mdn3_b mdn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn3_code mdn3_b mdn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn3_en gmdn3_mid mdn3_b vdd vdd sg13_lv_pmos w=61.25u l=0.13u ng=22 ad=10.413p pd=68.73u as=11.359p ps=74.98u $ static, wide to spare the bus load
xp_mdn3_data gmdn3 dmb_bus_b gmdn3_mid vdd sg13_lv_pmos w=24.5u l=0.13u ng=10 ad=4.165p pd=27.90u as=4.998p ps=33.48u $ stacked, so several times the NMOS
xn_mdn3_data gmdn3 dmb_bus_b vss vss sg13_lv_nmos w=6.12u l=0.13u ng=4 ad=1.040p pd=7.48u as=1.561p ps=11.22u $ 8 legs plus route
xn_mdn3_off gmdn3 mdn3_b vss vss sg13_lv_nmos w=1.53u l=0.13u ng=1 ad=0.520p pd=3.74u as=0.520p ps=3.74u $ holds a disabled gate low
xp_mdn4_code mdn4_b mdn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn4_code mdn4_b mdn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn4_en gmdn4_mid mdn4_b vdd vdd sg13_lv_pmos w=117.25u l=0.13u ng=40 ad=19.933p pd=130.85u as=20.929p ps=137.39u $ static, wide to spare the bus load
xp_mdn4_data gmdn4 dmb_bus_b gmdn4_mid vdd sg13_lv_pmos w=46.9u l=0.13u ng=16 ad=7.973p pd=52.34u as=8.970p ps=58.88u $ stacked, so several times the NMOS
xn_mdn4_data gmdn4 dmb_bus_b vss vss sg13_lv_nmos w=11.72u l=0.13u ng=4 ad=1.992p pd=13.08u as=2.989p ps=19.62u $ 16 legs plus route
xn_mdn4_off gmdn4 mdn4_b vss vss sg13_lv_nmos w=2.93u l=0.13u ng=1 ad=0.996p pd=6.54u as=0.996p ps=6.54u $ holds a disabled gate low
xp_mdn5_code mdn5_b mdn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_mdn5_code mdn5_b mdn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_mdn5_en gmdn5_mid mdn5_b vdd vdd sg13_lv_pmos w=229.25u l=0.13u ng=78 ad=38.973p pd=255.77u as=39.972p ps=262.33u $ static, wide to spare the bus load
xp_mdn5_data gmdn5 dmb_bus_b gmdn5_mid vdd sg13_lv_pmos w=91.7u l=0.13u ng=32 ad=15.589p pd=102.58u as=16.563p ps=108.99u $ stacked, so several times the NMOS
xn_mdn5_data gmdn5 dmb_bus_b vss vss sg13_lv_nmos w=22.92u l=0.13u ng=8 ad=3.896p pd=25.64u as=4.871p ps=32.05u $ 32 legs plus route
xn_mdn5_off gmdn5 mdn5_b vss vss sg13_lv_nmos w=5.73u l=0.13u ng=2 ad=0.974p pd=6.41u as=1.948p ps=12.82u $ holds a disabled gate low

* Drive post pull-down gates from the dp bus
xp_pdn0_code pdn0_b pdn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pdn0_code pdn0_b pdn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pdn0_en gpdn0_mid pdn0_b vdd vdd sg13_lv_pmos w=12.25u l=0.13u ng=6 ad=2.083p pd=14.29u as=2.777p ps=19.05u $ static, wide to spare the bus load
xp_pdn0_data gpdn0 dp_bus_b gpdn0_mid vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u $ stacked, so several times the NMOS
xn_pdn0_data gpdn0 dp_bus_b vss vss sg13_lv_nmos w=1.22u l=0.13u ng=1 ad=0.415p pd=3.12u as=0.415p ps=3.12u $ 1 leg plus route
xn_pdn0_off gpdn0 pdn0_b vss vss sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.105p pd=1.30u as=0.105p ps=1.30u $ holds a disabled gate low
xp_pdn1_code pdn1_b pdn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pdn1_code pdn1_b pdn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pdn1_en gpdn1_mid pdn1_b vdd vdd sg13_lv_pmos w=19.25u l=0.13u ng=8 ad=3.273p pd=21.97u as=4.091p ps=27.46u $ static, wide to spare the bus load
xp_pdn1_data gpdn1 dp_bus_b gpdn1_mid vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 ad=1.309p pd=9.06u as=1.964p ps=13.59u $ stacked, so several times the NMOS
xn_pdn1_data gpdn1 dp_bus_b vss vss sg13_lv_nmos w=1.92u l=0.13u ng=1 ad=0.653p pd=4.52u as=0.653p ps=4.52u $ 2 legs plus route
xn_pdn1_off gpdn1 pdn1_b vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 ad=0.163p pd=1.64u as=0.163p ps=1.64u $ holds a disabled gate low
xp_pdn2_code pdn2_b pdn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pdn2_code pdn2_b pdn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pdn2_en gpdn2_mid pdn2_b vdd vdd sg13_lv_pmos w=33.25u l=0.13u ng=12 ad=5.653p pd=37.33u as=6.595p ps=43.55u $ static, wide to spare the bus load
xp_pdn2_data gpdn2 dp_bus_b gpdn2_mid vdd sg13_lv_pmos w=13.3u l=0.13u ng=6 ad=2.261p pd=15.34u as=3.015p ps=20.45u $ stacked, so several times the NMOS
xn_pdn2_data gpdn2 dp_bus_b vss vss sg13_lv_nmos w=3.32u l=0.13u ng=2 ad=0.564p pd=4.00u as=1.129p ps=8.00u $ 4 legs plus route
xn_pdn2_off gpdn2 pdn2_b vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 ad=0.282p pd=2.34u as=0.282p ps=2.34u $ holds a disabled gate low
xp_pdn3_code pdn3_b pdn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pdn3_code pdn3_b pdn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pdn3_en gpdn3_mid pdn3_b vdd vdd sg13_lv_pmos w=61.25u l=0.13u ng=22 ad=10.413p pd=68.73u as=11.359p ps=74.98u $ static, wide to spare the bus load
xp_pdn3_data gpdn3 dp_bus_b gpdn3_mid vdd sg13_lv_pmos w=24.5u l=0.13u ng=10 ad=4.165p pd=27.90u as=4.998p ps=33.48u $ stacked, so several times the NMOS
xn_pdn3_data gpdn3 dp_bus_b vss vss sg13_lv_nmos w=6.12u l=0.13u ng=4 ad=1.040p pd=7.48u as=1.561p ps=11.22u $ 8 legs plus route
xn_pdn3_off gpdn3 pdn3_b vss vss sg13_lv_nmos w=1.53u l=0.13u ng=1 ad=0.520p pd=3.74u as=0.520p ps=3.74u $ holds a disabled gate low
xp_pdn4_code pdn4_b pdn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u $ static
xn_pdn4_code pdn4_b pdn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u $ static
xp_pdn4_en gpdn4_mid pdn4_b vdd vdd sg13_lv_pmos w=117.25u l=0.13u ng=40 ad=19.933p pd=130.85u as=20.929p ps=137.39u $ static, wide to spare the bus load
xp_pdn4_data gpdn4 dp_bus_b gpdn4_mid vdd sg13_lv_pmos w=46.9u l=0.13u ng=16 ad=7.973p pd=52.34u as=8.970p ps=58.88u $ stacked, so several times the NMOS
xn_pdn4_data gpdn4 dp_bus_b vss vss sg13_lv_nmos w=11.72u l=0.13u ng=4 ad=1.992p pd=13.08u as=2.989p ps=19.62u $ 16 legs plus route
xn_pdn4_off gpdn4 pdn4_b vss vss sg13_lv_nmos w=2.93u l=0.13u ng=1 ad=0.996p pd=6.54u as=0.996p ps=6.54u $ holds a disabled gate low

* Load the data inputs and the buses along the groups
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f
cw_dm_bus_b dm_bus_b vss 30f
cw_dmb_bus_b dmb_bus_b vss 30f
cw_dp_bus_b dp_bus_b vss 20f
cw_dpb_bus_b dpb_bus_b vss 20f
.ends tx_predrv
