* tx_predrv one side pre-driver
.subckt tx_predrv vdd vss dm dmb dp dpb hs_en park
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4

* Gate dm and its delayed copy with hs_en onto the main pull-up bus
* Every bus takes its input AND a copy of it delayed by one inverter on the complementary input,
* so that each data input carries one such inverter and the four keep equal loads. The copy
* delays only the bus's rising edge. The pull-up buses reuse the pull-down buses' AOI with the park
* input tied off.
* Delay inverter 1.2u/0.6u: the pull-up gates then rise about 40 ps later than without it and at
* the same time as the other side's pull-up gates fall (within 7 ps at tt), so the charge that
* the two couple into their pads cancels. A slower inverter (0.8u/0.4u at 0.195u) raised the
* common mode, and a faster one (1.6u/0.8u) left it as it was.
xp_dm_dly dm_dly dmb vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xn_dm_dly dm_dly dmb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xp_dm_aoi_d dm_aoi dm dm_aoi_mid vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.656p pd=4.54u as=0.656p ps=4.54u
xp_dm_aoi_dly dm_aoi dm_dly dm_aoi_mid vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_dm_aoi_e dm_aoi hs_en dm_aoi_mid vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.656p pd=4.54u as=0.656p ps=4.54u
xp_dm_aoi_k dm_aoi_mid vss vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.658p pd=4.55u as=1.316p ps=9.10u $ park input tied off
xn_dm_aoi_dly dm_aoi dm_dly dm_aoi_stack1 vss sg13_lv_nmos w=1.76u l=0.13u ng=1 ad=0.598p pd=4.20u as=0.598p ps=4.20u
xn_dm_aoi_d dm_aoi_stack1 dm dm_aoi_stack2 vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dm_aoi_e dm_aoi_stack2 hs_en vss vss sg13_lv_nmos w=1.76u l=0.13u ng=1 ad=0.598p pd=4.20u as=0.598p ps=4.20u
xn_dm_aoi_k dm_aoi vss vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.150p pd=1.56u as=0.150p ps=1.56u $ park input tied off
xp_dm_bus dm_bus dm_aoi vdd vdd sg13_lv_pmos w=5.85u l=0.13u ng=2 ad=0.995p pd=6.53u as=1.989p ps=13.06u
xn_dm_bus dm_bus dm_aoi vss vss sg13_lv_nmos w=2.66u l=0.13u ng=1 ad=0.904p pd=6.00u as=0.904p ps=6.00u

* Gate dpb and its delayed copy with hs_en onto the post pull-up bus
xp_dpb_dly dpb_dly dp vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xn_dpb_dly dpb_dly dp vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xp_dpb_aoi_d dpb_aoi dpb dpb_aoi_mid vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.656p pd=4.54u as=0.656p ps=4.54u
xp_dpb_aoi_dly dpb_aoi dpb_dly dpb_aoi_mid vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_dpb_aoi_e dpb_aoi hs_en dpb_aoi_mid vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.656p pd=4.54u as=0.656p ps=4.54u
xp_dpb_aoi_k dpb_aoi_mid vss vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.658p pd=4.55u as=1.316p ps=9.10u $ park input tied off
xn_dpb_aoi_dly dpb_aoi dpb_dly dpb_aoi_stack1 vss sg13_lv_nmos w=1.76u l=0.13u ng=1 ad=0.598p pd=4.20u as=0.598p ps=4.20u
xn_dpb_aoi_d dpb_aoi_stack1 dpb dpb_aoi_stack2 vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dpb_aoi_e dpb_aoi_stack2 hs_en vss vss sg13_lv_nmos w=1.76u l=0.13u ng=1 ad=0.598p pd=4.20u as=0.598p ps=4.20u
xn_dpb_aoi_k dpb_aoi vss vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.150p pd=1.56u as=0.150p ps=1.56u $ park input tied off
xp_dpb_bus dpb_bus dpb_aoi vdd vdd sg13_lv_pmos w=4.60u l=0.13u ng=2 ad=0.782p pd=5.28u as=1.564p ps=10.56u
xn_dpb_bus dpb_bus dpb_aoi vss vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.711p pd=4.86u as=0.711p ps=4.86u

* Gate dmb and its delayed copy with hs_en, or park, onto the main pull-down bus
* Edge offset: the pull-down buses' AOI has P/N 2.86 and their bus inverter P/N 1.69 (skew 1.3),
* so the pull-down gates fall early and rise late against the delayed pull-up gates. A skew of 1.2
* or 1.4 raised the common mode, and 1.4 slowed the pad's fall past 0.3 UI at ss_hot.
* The delayed copy holds the pull-down gates' rise back by one inverter as well.
xp_dmb_dly dmb_dly dm vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xn_dmb_dly dmb_dly dm vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xp_dmb_aoi_d dmb_aoi dmb dmb_aoi_mid vdd sg13_lv_pmos w=2.08u l=0.13u ng=1 ad=0.707p pd=4.84u as=0.707p ps=4.84u
xp_dmb_aoi_dly dmb_aoi dmb_dly dmb_aoi_mid vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_dmb_aoi_e dmb_aoi hs_en dmb_aoi_mid vdd sg13_lv_pmos w=2.08u l=0.13u ng=1 ad=0.707p pd=4.84u as=0.707p ps=4.84u
xp_dmb_aoi_k dmb_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.658p pd=4.55u as=1.316p ps=9.10u
xn_dmb_aoi_dly dmb_aoi dmb_dly dmb_aoi_stack1 vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.496p pd=3.60u as=0.496p ps=3.60u
xn_dmb_aoi_d dmb_aoi_stack1 dmb dmb_aoi_stack2 vss sg13_lv_nmos w=0.73u l=0.13u ng=1 ad=0.248p pd=2.14u as=0.248p ps=2.14u
xn_dmb_aoi_e dmb_aoi_stack2 hs_en vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.496p pd=3.60u as=0.496p ps=3.60u
xn_dmb_aoi_k dmb_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.150p pd=1.56u as=0.150p ps=1.56u
xp_dmb_bus dmb_bus dmb_aoi vdd vdd sg13_lv_pmos w=4.40u l=0.13u ng=2 ad=0.748p pd=5.08u as=1.496p ps=10.16u
xn_dmb_bus dmb_bus dmb_aoi vss vss sg13_lv_nmos w=2.60u l=0.13u ng=1 ad=0.884p pd=5.88u as=0.884p ps=5.88u

* Gate dp and its delayed copy with hs_en, or park, onto the post pull-down bus
xp_dp_dly dp_dly dpb vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xn_dp_dly dp_dly dpb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xp_dp_aoi_d dp_aoi dp dp_aoi_mid vdd sg13_lv_pmos w=2.08u l=0.13u ng=1 ad=0.707p pd=4.84u as=0.707p ps=4.84u
xp_dp_aoi_dly dp_aoi dp_dly dp_aoi_mid vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_dp_aoi_e dp_aoi hs_en dp_aoi_mid vdd sg13_lv_pmos w=2.08u l=0.13u ng=1 ad=0.707p pd=4.84u as=0.707p ps=4.84u
xp_dp_aoi_k dp_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.658p pd=4.55u as=1.316p ps=9.10u
xn_dp_aoi_dly dp_aoi dp_dly dp_aoi_stack1 vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.496p pd=3.60u as=0.496p ps=3.60u
xn_dp_aoi_d dp_aoi_stack1 dp dp_aoi_stack2 vss sg13_lv_nmos w=0.73u l=0.13u ng=1 ad=0.248p pd=2.14u as=0.248p ps=2.14u
xn_dp_aoi_e dp_aoi_stack2 hs_en vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.496p pd=3.60u as=0.496p ps=3.60u
xn_dp_aoi_k dp_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.150p pd=1.56u as=0.150p ps=1.56u
xp_dp_bus dp_bus dp_aoi vdd vdd sg13_lv_pmos w=3.53u l=0.13u ng=2 ad=0.600p pd=4.21u as=1.200p ps=8.42u
xn_dp_bus dp_bus dp_aoi vss vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.711p pd=4.86u as=0.711p ps=4.86u

* Drive main pull-up gates from the dm bus
* Each group is a NAND2 of its bus and its code bit (code device next to vss) and an inverter
* sized for its legs and routes, so a group that is off holds its gate low, costs no gate charge
* and loads the bus as much as when it is on. Each group's widths are trimmed so that the gates
* of one kind cross within 4 ps of each other at tt.
* Every gate inverter has P/N near 2.2, so each gate rises and falls in about the same time and
* the charge that one side's gates couple into its pad cancels the other side's.
xp_mup0_bus mup0_nand dm_bus vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.200p pd=1.86u as=0.200p ps=1.86u
xp_mup0_code mup0_nand mup0 vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.200p pd=1.86u as=0.200p ps=1.86u
xn_mup0_bus mup0_nand dm_bus mup0_stack vss sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.273p pd=2.29u as=0.273p ps=2.29u
xn_mup0_code mup0_stack mup0 vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.273p pd=2.29u as=0.273p ps=2.29u
xp_mup0_drv gmup0 mup0_nand vdd vdd sg13_lv_pmos w=3.19u l=0.13u ng=2 ad=0.542p pd=3.87u as=1.083p ps=7.73u
xn_mup0_drv gmup0 mup0_nand vss vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.467p pd=3.43u as=0.467p ps=3.43u
xp_mup1_bus mup1_nand dm_bus vdd vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.300p pd=2.44u as=0.300p ps=2.44u
xp_mup1_code mup1_nand mup1 vdd vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.300p pd=2.44u as=0.300p ps=2.44u
xn_mup1_bus mup1_nand dm_bus mup1_stack vss sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xn_mup1_code mup1_stack mup1 vss vss sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xp_mup1_drv gmup1 mup1_nand vdd vdd sg13_lv_pmos w=4.47u l=0.13u ng=2 ad=0.760p pd=5.15u as=1.520p ps=10.30u
xn_mup1_drv gmup1 mup1_nand vss vss sg13_lv_nmos w=1.97u l=0.13u ng=1 ad=0.670p pd=4.62u as=0.670p ps=4.62u
xp_mup2_bus mup2_nand dm_bus vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.476p pd=3.48u as=0.476p ps=3.48u
xp_mup2_code mup2_nand mup2 vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.476p pd=3.48u as=0.476p ps=3.48u
xn_mup2_bus mup2_nand dm_bus mup2_stack vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xn_mup2_code mup2_stack mup2 vss vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xp_mup2_drv gmup2 mup2_nand vdd vdd sg13_lv_pmos w=7.01u l=0.13u ng=3 ad=1.590p pd=10.71u as=1.590p ps=10.71u
xn_mup2_drv gmup2 mup2_nand vss vss sg13_lv_nmos w=3.12u l=0.13u ng=2 ad=0.530p pd=3.80u as=1.060p ps=7.60u
xp_mup3_bus mup3_nand dm_bus vdd vdd sg13_lv_pmos w=2.21u l=0.13u ng=1 ad=0.750p pd=5.09u as=0.750p ps=5.09u
xp_mup3_code mup3_nand mup3 vdd vdd sg13_lv_pmos w=2.21u l=0.13u ng=1 ad=0.750p pd=5.09u as=0.750p ps=5.09u
xn_mup3_bus mup3_nand dm_bus mup3_stack vss sg13_lv_nmos w=2.77u l=0.13u ng=1 ad=0.941p pd=6.22u as=0.941p ps=6.22u
xn_mup3_code mup3_stack mup3 vss vss sg13_lv_nmos w=2.77u l=0.13u ng=1 ad=0.941p pd=6.22u as=0.941p ps=6.22u
xp_mup3_drv gmup3 mup3_nand vdd vdd sg13_lv_pmos w=10.09u l=0.13u ng=4 ad=1.715p pd=11.45u as=2.572p ps=17.17u
xn_mup3_drv gmup3 mup3_nand vss vss sg13_lv_nmos w=4.66u l=0.13u ng=2 ad=0.792p pd=5.34u as=1.583p ps=10.67u
xp_mup4_bus mup4_nand dm_bus vdd vdd sg13_lv_pmos w=3.42u l=0.13u ng=2 ad=0.581p pd=4.10u as=1.161p ps=8.19u
xp_mup4_code mup4_nand mup4 vdd vdd sg13_lv_pmos w=3.42u l=0.13u ng=2 ad=0.581p pd=4.10u as=1.161p ps=8.19u
xn_mup4_bus mup4_nand dm_bus mup4_stack vss sg13_lv_nmos w=4.38u l=0.13u ng=2 ad=0.745p pd=5.06u as=1.490p ps=10.13u
xn_mup4_code mup4_stack mup4 vss vss sg13_lv_nmos w=4.38u l=0.13u ng=2 ad=0.745p pd=5.06u as=1.490p ps=10.13u
xp_mup4_drv gmup4 mup4_nand vdd vdd sg13_lv_pmos w=15.32u l=0.13u ng=6 ad=2.605p pd=17.36u as=3.473p ps=23.15u
xn_mup4_drv gmup4 mup4_nand vss vss sg13_lv_nmos w=7.02u l=0.13u ng=3 ad=1.591p pd=10.72u as=1.591p ps=10.72u
xp_mup5_bus mup5_nand dm_bus vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xp_mup5_code mup5_nand mup5 vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xn_mup5_bus mup5_nand dm_bus mup5_stack vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xn_mup5_code mup5_stack mup5 vss vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xp_mup5_drv gmup5 mup5_nand vdd vdd sg13_lv_pmos w=26.37u l=0.13u ng=9 ad=4.980p pd=32.70u as=4.980p ps=32.70u
xn_mup5_drv gmup5 mup5_nand vss vss sg13_lv_nmos w=11.98u l=0.13u ng=4 ad=2.037p pd=13.34u as=3.056p ps=20.02u

* Drive post pull-up gates from the dpb bus
xp_pup0_bus pup0_nand dpb_bus vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.190p pd=1.80u as=0.190p ps=1.80u
xp_pup0_code pup0_nand pup0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.190p pd=1.80u as=0.190p ps=1.80u
xn_pup0_bus pup0_nand dpb_bus pup0_stack vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.254p pd=2.18u as=0.254p ps=2.18u
xn_pup0_code pup0_stack pup0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.254p pd=2.18u as=0.254p ps=2.18u
xp_pup0_drv gpup0 pup0_nand vdd vdd sg13_lv_pmos w=2.90u l=0.13u ng=1 ad=0.986p pd=6.48u as=0.986p ps=6.48u
xn_pup0_drv gpup0 pup0_nand vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.426p pd=3.18u as=0.426p ps=3.18u
xp_pup1_bus pup1_nand dpb_bus vdd vdd sg13_lv_pmos w=0.89u l=0.13u ng=1 ad=0.304p pd=2.47u as=0.304p ps=2.47u
xp_pup1_code pup1_nand pup1 vdd vdd sg13_lv_pmos w=0.89u l=0.13u ng=1 ad=0.304p pd=2.47u as=0.304p ps=2.47u
xn_pup1_bus pup1_nand dpb_bus pup1_stack vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.398p pd=3.02u as=0.398p ps=3.02u
xn_pup1_code pup1_stack pup1 vss vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.398p pd=3.02u as=0.398p ps=3.02u
xp_pup1_drv gpup1 pup1_nand vdd vdd sg13_lv_pmos w=4.46u l=0.13u ng=2 ad=0.759p pd=5.14u as=1.518p ps=10.29u
xn_pup1_drv gpup1 pup1_nand vss vss sg13_lv_nmos w=1.94u l=0.13u ng=1 ad=0.661p pd=4.57u as=0.661p ps=4.57u
xp_pup2_bus pup2_nand dpb_bus vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 ad=0.487p pd=3.54u as=0.487p ps=3.54u
xp_pup2_code pup2_nand pup2 vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 ad=0.487p pd=3.54u as=0.487p ps=3.54u
xn_pup2_bus pup2_nand dpb_bus pup2_stack vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xn_pup2_code pup2_stack pup2 vss vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xp_pup2_drv gpup2 pup2_nand vdd vdd sg13_lv_pmos w=7.05u l=0.13u ng=3 ad=1.598p pd=10.76u as=1.598p ps=10.76u
xn_pup2_drv gpup2 pup2_nand vss vss sg13_lv_nmos w=3.09u l=0.13u ng=2 ad=0.525p pd=3.77u as=1.050p ps=7.54u
xp_pup3_bus pup3_nand dpb_bus vdd vdd sg13_lv_pmos w=2.23u l=0.13u ng=1 ad=0.758p pd=5.14u as=0.758p ps=5.14u
xp_pup3_code pup3_nand pup3 vdd vdd sg13_lv_pmos w=2.23u l=0.13u ng=1 ad=0.758p pd=5.14u as=0.758p ps=5.14u
xn_pup3_bus pup3_nand dpb_bus pup3_stack vss sg13_lv_nmos w=2.73u l=0.13u ng=1 ad=0.928p pd=6.14u as=0.928p ps=6.14u
xn_pup3_code pup3_stack pup3 vss vss sg13_lv_nmos w=2.73u l=0.13u ng=1 ad=0.928p pd=6.14u as=0.928p ps=6.14u
xp_pup3_drv gpup3 pup3_nand vdd vdd sg13_lv_pmos w=10.12u l=0.13u ng=4 ad=1.721p pd=11.48u as=2.581p ps=17.22u
xn_pup3_drv gpup3 pup3_nand vss vss sg13_lv_nmos w=4.61u l=0.13u ng=2 ad=0.784p pd=5.29u as=1.568p ps=10.58u
xp_pup4_bus pup4_nand dpb_bus vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xp_pup4_code pup4_nand pup4 vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xn_pup4_bus pup4_nand dpb_bus pup4_stack vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xn_pup4_code pup4_stack pup4 vss vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xp_pup4_drv gpup4 pup4_nand vdd vdd sg13_lv_pmos w=15.37u l=0.13u ng=6 ad=2.613p pd=17.41u as=3.484p ps=23.22u
xn_pup4_drv gpup4 pup4_nand vss vss sg13_lv_nmos w=6.99u l=0.13u ng=3 ad=1.584p pd=10.68u as=1.584p ps=10.68u

* Drive main pull-down gates from the dmb bus
xp_mdn0_bus mdn0_nand dmb_bus vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=0.116p pd=1.36u as=0.116p ps=1.36u
xp_mdn0_code mdn0_nand mdn0 vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=0.116p pd=1.36u as=0.116p ps=1.36u
xn_mdn0_bus mdn0_nand dmb_bus mdn0_stack vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.154p pd=1.58u as=0.154p ps=1.58u
xn_mdn0_code mdn0_stack mdn0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.154p pd=1.58u as=0.154p ps=1.58u
xp_mdn0_drv gmdn0 mdn0_nand vdd vdd sg13_lv_pmos w=1.63u l=0.13u ng=1 ad=0.553p pd=3.93u as=0.553p ps=3.93u
xn_mdn0_drv gmdn0 mdn0_nand vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.229p pd=2.03u as=0.229p ps=2.03u
xp_mdn1_bus mdn1_nand dmb_bus vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xp_mdn1_code mdn1_nand mdn1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xn_mdn1_bus mdn1_nand dmb_bus mdn1_stack vss sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.226p pd=2.01u as=0.226p ps=2.01u
xn_mdn1_code mdn1_stack mdn1 vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.226p pd=2.01u as=0.226p ps=2.01u
xp_mdn1_drv gmdn1 mdn1_nand vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xn_mdn1_drv gmdn1 mdn1_nand vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1 ad=0.353p pd=2.76u as=0.353p ps=2.76u
xp_mdn2_bus mdn2_nand dmb_bus vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 ad=0.258p pd=2.20u as=0.258p ps=2.20u
xp_mdn2_code mdn2_nand mdn2 vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 ad=0.258p pd=2.20u as=0.258p ps=2.20u
xn_mdn2_bus mdn2_nand dmb_bus mdn2_stack vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.338p pd=2.67u as=0.338p ps=2.67u
xn_mdn2_code mdn2_stack mdn2 vss vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.338p pd=2.67u as=0.338p ps=2.67u
xp_mdn2_drv gmdn2 mdn2_nand vdd vdd sg13_lv_pmos w=3.46u l=0.13u ng=2 ad=0.588p pd=4.14u as=1.175p ps=8.27u
xn_mdn2_drv gmdn2 mdn2_nand vss vss sg13_lv_nmos w=1.49u l=0.13u ng=1 ad=0.506p pd=3.66u as=0.506p ps=3.66u
xp_mdn3_bus mdn3_nand dmb_bus vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.384p pd=2.94u as=0.384p ps=2.94u
xp_mdn3_code mdn3_nand mdn3 vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.384p pd=2.94u as=0.384p ps=2.94u
xn_mdn3_bus mdn3_nand dmb_bus mdn3_stack vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.498p pd=3.61u as=0.498p ps=3.61u
xn_mdn3_code mdn3_stack mdn3 vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.498p pd=3.61u as=0.498p ps=3.61u
xp_mdn3_drv gmdn3 mdn3_nand vdd vdd sg13_lv_pmos w=5.13u l=0.13u ng=2 ad=0.871p pd=5.81u as=1.743p ps=11.61u
xn_mdn3_drv gmdn3 mdn3_nand vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.764p pd=5.18u as=0.764p ps=5.18u
xp_mdn4_bus mdn4_nand dmb_bus vdd vdd sg13_lv_pmos w=1.69u l=0.13u ng=1 ad=0.574p pd=4.06u as=0.574p ps=4.06u
xp_mdn4_code mdn4_nand mdn4 vdd vdd sg13_lv_pmos w=1.69u l=0.13u ng=1 ad=0.574p pd=4.06u as=0.574p ps=4.06u
xn_mdn4_bus mdn4_nand dmb_bus mdn4_stack vss sg13_lv_nmos w=2.11u l=0.13u ng=1 ad=0.717p pd=4.90u as=0.717p ps=4.90u
xn_mdn4_code mdn4_stack mdn4 vss vss sg13_lv_nmos w=2.11u l=0.13u ng=1 ad=0.717p pd=4.90u as=0.717p ps=4.90u
xp_mdn4_drv gmdn4 mdn4_nand vdd vdd sg13_lv_pmos w=7.36u l=0.13u ng=3 ad=1.669p pd=11.18u as=1.669p ps=11.18u
xn_mdn4_drv gmdn4 mdn4_nand vss vss sg13_lv_nmos w=3.39u l=0.13u ng=2 ad=0.577p pd=4.07u as=1.153p ps=8.14u
xp_mdn5_bus mdn5_nand dmb_bus vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xp_mdn5_code mdn5_nand mdn5 vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xn_mdn5_bus mdn5_nand dmb_bus mdn5_stack vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xn_mdn5_code mdn5_stack mdn5 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xp_mdn5_drv gmdn5 mdn5_nand vdd vdd sg13_lv_pmos w=11.77u l=0.13u ng=4 ad=2.001p pd=13.13u as=3.001p ps=19.69u
xn_mdn5_drv gmdn5 mdn5_nand vss vss sg13_lv_nmos w=5.35u l=0.13u ng=2 ad=0.909p pd=6.03u as=1.819p ps=12.06u

* Drive post pull-down gates from the dp bus
xp_pdn0_bus pdn0_nand dp_bus vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_pdn0_code pdn0_nand pdn0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pdn0_bus pdn0_nand dp_bus pdn0_stack vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.135p pd=1.48u as=0.135p ps=1.48u
xn_pdn0_code pdn0_stack pdn0 vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.135p pd=1.48u as=0.135p ps=1.48u
xp_pdn0_drv gpdn0 pdn0_nand vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 ad=0.486p pd=3.54u as=0.486p ps=3.54u
xn_pdn0_drv gpdn0 pdn0_nand vss vss sg13_lv_nmos w=0.58u l=0.13u ng=1 ad=0.198p pd=1.84u as=0.198p ps=1.84u
xp_pdn1_bus pdn1_nand dp_bus vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xp_pdn1_code pdn1_nand pdn1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xn_pdn1_bus pdn1_nand dp_bus pdn1_stack vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.227p pd=2.02u as=0.227p ps=2.02u
xn_pdn1_code pdn1_stack pdn1 vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.227p pd=2.02u as=0.227p ps=2.02u
xp_pdn1_drv gpdn1 pdn1_nand vdd vdd sg13_lv_pmos w=2.54u l=0.13u ng=1 ad=0.863p pd=5.75u as=0.863p ps=5.75u
xn_pdn1_drv gpdn1 pdn1_nand vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1 ad=0.354p pd=2.76u as=0.354p ps=2.76u
xp_pdn2_bus pdn2_nand dp_bus vdd vdd sg13_lv_pmos w=0.77u l=0.13u ng=1 ad=0.261p pd=2.22u as=0.261p ps=2.22u
xp_pdn2_code pdn2_nand pdn2 vdd vdd sg13_lv_pmos w=0.77u l=0.13u ng=1 ad=0.261p pd=2.22u as=0.261p ps=2.22u
xn_pdn2_bus pdn2_nand dp_bus pdn2_stack vss sg13_lv_nmos w=1.01u l=0.13u ng=1 ad=0.343p pd=2.70u as=0.343p ps=2.70u
xn_pdn2_code pdn2_stack pdn2 vss vss sg13_lv_nmos w=1.01u l=0.13u ng=1 ad=0.343p pd=2.70u as=0.343p ps=2.70u
xp_pdn2_drv gpdn2 pdn2_nand vdd vdd sg13_lv_pmos w=3.59u l=0.13u ng=2 ad=0.610p pd=4.27u as=1.220p ps=8.53u
xn_pdn2_drv gpdn2 pdn2_nand vss vss sg13_lv_nmos w=1.52u l=0.13u ng=1 ad=0.516p pd=3.71u as=0.516p ps=3.71u
xp_pdn3_bus pdn3_nand dp_bus vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xp_pdn3_code pdn3_nand pdn3 vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xn_pdn3_bus pdn3_nand dp_bus pdn3_stack vss sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.494p pd=3.58u as=0.494p ps=3.58u
xn_pdn3_code pdn3_stack pdn3 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.494p pd=3.58u as=0.494p ps=3.58u
xp_pdn3_drv gpdn3 pdn3_nand vdd vdd sg13_lv_pmos w=5.23u l=0.13u ng=2 ad=0.888p pd=5.91u as=1.777p ps=11.81u
xn_pdn3_drv gpdn3 pdn3_nand vss vss sg13_lv_nmos w=2.26u l=0.13u ng=1 ad=0.768p pd=5.20u as=0.768p ps=5.20u
xp_pdn4_bus pdn4_nand dp_bus vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xp_pdn4_code pdn4_nand pdn4 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xn_pdn4_bus pdn4_nand dp_bus pdn4_stack vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xn_pdn4_code pdn4_stack pdn4 vss vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xp_pdn4_drv gpdn4 pdn4_nand vdd vdd sg13_lv_pmos w=7.39u l=0.13u ng=3 ad=1.675p pd=11.21u as=1.675p ps=11.21u
xn_pdn4_drv gpdn4 pdn4_nand vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2 ad=0.571p pd=4.04u as=1.142p ps=8.08u

* Load the data inputs and the buses along their groups
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f
cw_dm_bus dm_bus vss 30f
cw_dpb_bus dpb_bus vss 20f
cw_dmb_bus dmb_bus vss 30f
cw_dp_bus dp_bus vss 20f
.ends tx_predrv
