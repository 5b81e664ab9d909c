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
* and loads the bus as much as when it is on. Each group's widths are trimmed on tt, ss_hot and
* ff_cold at once, so that the gates of one kind cross within 5 ps of each other at every corner.
* Every gate inverter has P/N near 2.2, so each gate rises and falls in about the same time and
* the charge that one side's gates couple into its pad cancels the other side's.
xp_mup0_bus mup0_nand dm_bus vdd vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.211p pd=1.92u as=0.211p ps=1.92u
xp_mup0_code mup0_nand mup0 vdd vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.211p pd=1.92u as=0.211p ps=1.92u
xn_mup0_bus mup0_nand dm_bus mup0_stack vss sg13_lv_nmos w=0.815u l=0.13u ng=1 ad=0.277p pd=2.31u as=0.277p ps=2.31u
xn_mup0_code mup0_stack mup0 vss vss sg13_lv_nmos w=0.815u l=0.13u ng=1 ad=0.277p pd=2.31u as=0.277p ps=2.31u
xp_mup0_drv gmup0 mup0_nand vdd vdd sg13_lv_pmos w=3.185u l=0.13u ng=2 ad=0.541p pd=3.87u as=1.083p ps=7.73u
xn_mup0_drv gmup0 mup0_nand vss vss sg13_lv_nmos w=1.335u l=0.13u ng=1 ad=0.454p pd=3.35u as=0.454p ps=3.35u
xp_mup1_bus mup1_nand dm_bus vdd vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 ad=0.309p pd=2.50u as=0.309p ps=2.50u
xp_mup1_code mup1_nand mup1 vdd vdd sg13_lv_pmos w=0.91u l=0.13u ng=1 ad=0.309p pd=2.50u as=0.309p ps=2.50u
xn_mup1_bus mup1_nand dm_bus mup1_stack vss sg13_lv_nmos w=1.195u l=0.13u ng=1 ad=0.406p pd=3.07u as=0.406p ps=3.07u
xn_mup1_code mup1_stack mup1 vss vss sg13_lv_nmos w=1.195u l=0.13u ng=1 ad=0.406p pd=3.07u as=0.406p ps=3.07u
xp_mup1_drv gmup1 mup1_nand vdd vdd sg13_lv_pmos w=4.37u l=0.13u ng=2 ad=0.743p pd=5.05u as=1.486p ps=10.10u
xn_mup1_drv gmup1 mup1_nand vss vss sg13_lv_nmos w=1.905u l=0.13u ng=1 ad=0.648p pd=4.49u as=0.648p ps=4.49u
xp_mup2_bus mup2_nand dm_bus vdd vdd sg13_lv_pmos w=1.445u l=0.13u ng=1 ad=0.491p pd=3.57u as=0.491p ps=3.57u
xp_mup2_code mup2_nand mup2 vdd vdd sg13_lv_pmos w=1.445u l=0.13u ng=1 ad=0.491p pd=3.57u as=0.491p ps=3.57u
xn_mup2_bus mup2_nand dm_bus mup2_stack vss sg13_lv_nmos w=1.82u l=0.13u ng=1 ad=0.619p pd=4.32u as=0.619p ps=4.32u
xn_mup2_code mup2_stack mup2 vss vss sg13_lv_nmos w=1.82u l=0.13u ng=1 ad=0.619p pd=4.32u as=0.619p ps=4.32u
xp_mup2_drv gmup2 mup2_nand vdd vdd sg13_lv_pmos w=6.975u l=0.13u ng=3 ad=1.581p pd=10.66u as=1.581p ps=10.66u
xn_mup2_drv gmup2 mup2_nand vss vss sg13_lv_nmos w=3.105u l=0.13u ng=2 ad=0.528p pd=3.79u as=1.056p ps=7.57u
xp_mup3_bus mup3_nand dm_bus vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p pd=5.08u as=0.748p ps=5.08u
xp_mup3_code mup3_nand mup3 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p pd=5.08u as=0.748p ps=5.08u
xn_mup3_bus mup3_nand dm_bus mup3_stack vss sg13_lv_nmos w=2.755u l=0.13u ng=1 ad=0.937p pd=6.19u as=0.937p ps=6.19u
xn_mup3_code mup3_stack mup3 vss vss sg13_lv_nmos w=2.755u l=0.13u ng=1 ad=0.937p pd=6.19u as=0.937p ps=6.19u
xp_mup3_drv gmup3 mup3_nand vdd vdd sg13_lv_pmos w=10.04u l=0.13u ng=4 ad=1.707p pd=11.40u as=2.560p ps=17.10u
xn_mup3_drv gmup3 mup3_nand vss vss sg13_lv_nmos w=4.635u l=0.13u ng=2 ad=0.788p pd=5.31u as=1.576p ps=10.63u
xp_mup4_bus mup4_nand dm_bus vdd vdd sg13_lv_pmos w=3.405u l=0.13u ng=2 ad=0.579p pd=4.08u as=1.158p ps=8.17u
xp_mup4_code mup4_nand mup4 vdd vdd sg13_lv_pmos w=3.405u l=0.13u ng=2 ad=0.579p pd=4.08u as=1.158p ps=8.17u
xn_mup4_bus mup4_nand dm_bus mup4_stack vss sg13_lv_nmos w=4.34u l=0.13u ng=2 ad=0.738p pd=5.02u as=1.476p ps=10.04u
xn_mup4_code mup4_stack mup4 vss vss sg13_lv_nmos w=4.34u l=0.13u ng=2 ad=0.738p pd=5.02u as=1.476p ps=10.04u
xp_mup4_drv gmup4 mup4_nand vdd vdd sg13_lv_pmos w=15.245u l=0.13u ng=6 ad=2.592p pd=17.29u as=3.456p ps=23.05u
xn_mup4_drv gmup4 mup4_nand vss vss sg13_lv_nmos w=6.985u l=0.13u ng=3 ad=1.583p pd=10.67u as=1.583p ps=10.67u
xp_mup5_bus mup5_nand dm_bus vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xp_mup5_code mup5_nand mup5 vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xn_mup5_bus mup5_nand dm_bus mup5_stack vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xn_mup5_code mup5_stack mup5 vss vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xp_mup5_drv gmup5 mup5_nand vdd vdd sg13_lv_pmos w=26.37u l=0.13u ng=9 ad=4.980p pd=32.70u as=4.980p ps=32.70u
xn_mup5_drv gmup5 mup5_nand vss vss sg13_lv_nmos w=11.98u l=0.13u ng=4 ad=2.037p pd=13.34u as=3.056p ps=20.02u

* Drive post pull-up gates from the dpb bus
xp_pup0_bus pup0_nand dpb_bus vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.201p pd=1.86u as=0.201p ps=1.86u
xp_pup0_code pup0_nand pup0 vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.201p pd=1.86u as=0.201p ps=1.86u
xn_pup0_bus pup0_nand dpb_bus pup0_stack vss sg13_lv_nmos w=0.785u l=0.13u ng=1 ad=0.267p pd=2.25u as=0.267p ps=2.25u
xn_pup0_code pup0_stack pup0 vss vss sg13_lv_nmos w=0.785u l=0.13u ng=1 ad=0.267p pd=2.25u as=0.267p ps=2.25u
xp_pup0_drv gpup0 pup0_nand vdd vdd sg13_lv_pmos w=2.885u l=0.13u ng=1 ad=0.981p pd=6.45u as=0.981p ps=6.45u
xn_pup0_drv gpup0 pup0_nand vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p pd=3.18u as=0.425p ps=3.18u
xp_pup1_bus pup1_nand dpb_bus vdd vdd sg13_lv_pmos w=0.905u l=0.13u ng=1 ad=0.308p pd=2.49u as=0.308p ps=2.49u
xp_pup1_code pup1_nand pup1 vdd vdd sg13_lv_pmos w=0.905u l=0.13u ng=1 ad=0.308p pd=2.49u as=0.308p ps=2.49u
xn_pup1_bus pup1_nand dpb_bus pup1_stack vss sg13_lv_nmos w=1.175u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xn_pup1_code pup1_stack pup1 vss vss sg13_lv_nmos w=1.175u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xp_pup1_drv gpup1 pup1_nand vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 ad=0.748p pd=5.08u as=1.496p ps=10.16u
xn_pup1_drv gpup1 pup1_nand vss vss sg13_lv_nmos w=1.91u l=0.13u ng=1 ad=0.649p pd=4.50u as=0.649p ps=4.50u
xp_pup2_bus pup2_nand dpb_bus vdd vdd sg13_lv_pmos w=1.455u l=0.13u ng=1 ad=0.495p pd=3.59u as=0.495p ps=3.59u
xp_pup2_code pup2_nand pup2 vdd vdd sg13_lv_pmos w=1.455u l=0.13u ng=1 ad=0.495p pd=3.59u as=0.495p ps=3.59u
xn_pup2_bus pup2_nand dpb_bus pup2_stack vss sg13_lv_nmos w=1.82u l=0.13u ng=1 ad=0.619p pd=4.32u as=0.619p ps=4.32u
xn_pup2_code pup2_stack pup2 vss vss sg13_lv_nmos w=1.82u l=0.13u ng=1 ad=0.619p pd=4.32u as=0.619p ps=4.32u
xp_pup2_drv gpup2 pup2_nand vdd vdd sg13_lv_pmos w=6.995u l=0.13u ng=3 ad=1.586p pd=10.69u as=1.586p ps=10.69u
xn_pup2_drv gpup2 pup2_nand vss vss sg13_lv_nmos w=3.075u l=0.13u ng=2 ad=0.523p pd=3.76u as=1.046p ps=7.51u
xp_pup3_bus pup3_nand dpb_bus vdd vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 ad=0.755p pd=5.12u as=0.755p ps=5.12u
xp_pup3_code pup3_nand pup3 vdd vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 ad=0.755p pd=5.12u as=0.755p ps=5.12u
xn_pup3_bus pup3_nand dpb_bus pup3_stack vss sg13_lv_nmos w=2.715u l=0.13u ng=1 ad=0.923p pd=6.11u as=0.923p ps=6.11u
xn_pup3_code pup3_stack pup3 vss vss sg13_lv_nmos w=2.715u l=0.13u ng=1 ad=0.923p pd=6.11u as=0.923p ps=6.11u
xp_pup3_drv gpup3 pup3_nand vdd vdd sg13_lv_pmos w=10.07u l=0.13u ng=4 ad=1.712p pd=11.43u as=2.568p ps=17.14u
xn_pup3_drv gpup3 pup3_nand vss vss sg13_lv_nmos w=4.585u l=0.13u ng=2 ad=0.779p pd=5.26u as=1.559p ps=10.53u
xp_pup4_bus pup4_nand dpb_bus vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xp_pup4_code pup4_nand pup4 vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xn_pup4_bus pup4_nand dpb_bus pup4_stack vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xn_pup4_code pup4_stack pup4 vss vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xp_pup4_drv gpup4 pup4_nand vdd vdd sg13_lv_pmos w=15.37u l=0.13u ng=6 ad=2.613p pd=17.41u as=3.484p ps=23.22u
xn_pup4_drv gpup4 pup4_nand vss vss sg13_lv_nmos w=6.99u l=0.13u ng=3 ad=1.584p pd=10.68u as=1.584p ps=10.68u

* Drive main pull-down gates from the dmb bus
xp_mdn0_bus mdn0_nand dmb_bus vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 ad=0.119p pd=1.38u as=0.119p ps=1.38u
xp_mdn0_code mdn0_nand mdn0 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 ad=0.119p pd=1.38u as=0.119p ps=1.38u
xn_mdn0_bus mdn0_nand dmb_bus mdn0_stack vss sg13_lv_nmos w=0.46u l=0.13u ng=1 ad=0.156p pd=1.60u as=0.156p ps=1.60u
xn_mdn0_code mdn0_stack mdn0 vss vss sg13_lv_nmos w=0.46u l=0.13u ng=1 ad=0.156p pd=1.60u as=0.156p ps=1.60u
xp_mdn0_drv gmdn0 mdn0_nand vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p pd=4.18u as=0.595p ps=4.18u
xn_mdn0_drv gmdn0 mdn0_nand vss vss sg13_lv_nmos w=0.705u l=0.13u ng=1 ad=0.240p pd=2.09u as=0.240p ps=2.09u
xp_mdn1_bus mdn1_nand dmb_bus vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xp_mdn1_code mdn1_nand mdn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xn_mdn1_bus mdn1_nand dmb_bus mdn1_stack vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.228p pd=2.02u as=0.228p ps=2.02u
xn_mdn1_code mdn1_stack mdn1 vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.228p pd=2.02u as=0.228p ps=2.02u
xp_mdn1_drv gmdn1 mdn1_nand vdd vdd sg13_lv_pmos w=2.46u l=0.13u ng=1 ad=0.836p pd=5.60u as=0.836p ps=5.60u
xn_mdn1_drv gmdn1 mdn1_nand vss vss sg13_lv_nmos w=1.035u l=0.13u ng=1 ad=0.352p pd=2.75u as=0.352p ps=2.75u
xp_mdn2_bus mdn2_nand dmb_bus vdd vdd sg13_lv_pmos w=0.755u l=0.13u ng=1 ad=0.257p pd=2.19u as=0.257p ps=2.19u
xp_mdn2_code mdn2_nand mdn2 vdd vdd sg13_lv_pmos w=0.755u l=0.13u ng=1 ad=0.257p pd=2.19u as=0.257p ps=2.19u
xn_mdn2_bus mdn2_nand dmb_bus mdn2_stack vss sg13_lv_nmos w=0.985u l=0.13u ng=1 ad=0.335p pd=2.65u as=0.335p ps=2.65u
xn_mdn2_code mdn2_stack mdn2 vss vss sg13_lv_nmos w=0.985u l=0.13u ng=1 ad=0.335p pd=2.65u as=0.335p ps=2.65u
xp_mdn2_drv gmdn2 mdn2_nand vdd vdd sg13_lv_pmos w=3.445u l=0.13u ng=2 ad=0.586p pd=4.12u as=1.171p ps=8.25u
xn_mdn2_drv gmdn2 mdn2_nand vss vss sg13_lv_nmos w=1.475u l=0.13u ng=1 ad=0.502p pd=3.63u as=0.502p ps=3.63u
xp_mdn3_bus mdn3_nand dmb_bus vdd vdd sg13_lv_pmos w=1.115u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xp_mdn3_code mdn3_nand mdn3 vdd vdd sg13_lv_pmos w=1.115u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xn_mdn3_bus mdn3_nand dmb_bus mdn3_stack vss sg13_lv_nmos w=1.455u l=0.13u ng=1 ad=0.495p pd=3.59u as=0.495p ps=3.59u
xn_mdn3_code mdn3_stack mdn3 vss vss sg13_lv_nmos w=1.455u l=0.13u ng=1 ad=0.495p pd=3.59u as=0.495p ps=3.59u
xp_mdn3_drv gmdn3 mdn3_nand vdd vdd sg13_lv_pmos w=5.105u l=0.13u ng=2 ad=0.868p pd=5.79u as=1.736p ps=11.57u
xn_mdn3_drv gmdn3 mdn3_nand vss vss sg13_lv_nmos w=2.24u l=0.13u ng=1 ad=0.762p pd=5.16u as=0.762p ps=5.16u
xp_mdn4_bus mdn4_nand dmb_bus vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p pd=4.04u as=0.571p ps=4.04u
xp_mdn4_code mdn4_nand mdn4 vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p pd=4.04u as=0.571p ps=4.04u
xn_mdn4_bus mdn4_nand dmb_bus mdn4_stack vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.711p pd=4.86u as=0.711p ps=4.86u
xn_mdn4_code mdn4_stack mdn4 vss vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.711p pd=4.86u as=0.711p ps=4.86u
xp_mdn4_drv gmdn4 mdn4_nand vdd vdd sg13_lv_pmos w=7.325u l=0.13u ng=3 ad=1.660p pd=11.13u as=1.660p ps=11.13u
xn_mdn4_drv gmdn4 mdn4_nand vss vss sg13_lv_nmos w=3.375u l=0.13u ng=2 ad=0.574p pd=4.05u as=1.148p ps=8.11u
xp_mdn5_bus mdn5_nand dmb_bus vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xp_mdn5_code mdn5_nand mdn5 vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xn_mdn5_bus mdn5_nand dmb_bus mdn5_stack vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xn_mdn5_code mdn5_stack mdn5 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xp_mdn5_drv gmdn5 mdn5_nand vdd vdd sg13_lv_pmos w=11.77u l=0.13u ng=4 ad=2.001p pd=13.13u as=3.001p ps=19.69u
xn_mdn5_drv gmdn5 mdn5_nand vss vss sg13_lv_nmos w=5.35u l=0.13u ng=2 ad=0.909p pd=6.03u as=1.819p ps=12.06u

* Drive post pull-down gates from the dp bus
xp_pdn0_bus pdn0_nand dp_bus vdd vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 ad=0.105p pd=1.30u as=0.105p ps=1.30u
xp_pdn0_code pdn0_nand pdn0 vdd vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 ad=0.105p pd=1.30u as=0.105p ps=1.30u
xn_pdn0_bus pdn0_nand dp_bus pdn0_stack vss sg13_lv_nmos w=0.41u l=0.13u ng=1 ad=0.139p pd=1.50u as=0.139p ps=1.50u
xn_pdn0_code pdn0_stack pdn0 vss vss sg13_lv_nmos w=0.41u l=0.13u ng=1 ad=0.139p pd=1.50u as=0.139p ps=1.50u
xp_pdn0_drv gpdn0 pdn0_nand vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_pdn0_drv gpdn0 pdn0_nand vss vss sg13_lv_nmos w=0.595u l=0.13u ng=1 ad=0.202p pd=1.87u as=0.202p ps=1.87u
xp_pdn1_bus pdn1_nand dp_bus vdd vdd sg13_lv_pmos w=0.505u l=0.13u ng=1 ad=0.172p pd=1.69u as=0.172p ps=1.69u
xp_pdn1_code pdn1_nand pdn1 vdd vdd sg13_lv_pmos w=0.505u l=0.13u ng=1 ad=0.172p pd=1.69u as=0.172p ps=1.69u
xn_pdn1_bus pdn1_nand dp_bus pdn1_stack vss sg13_lv_nmos w=0.685u l=0.13u ng=1 ad=0.233p pd=2.05u as=0.233p ps=2.05u
xn_pdn1_code pdn1_stack pdn1 vss vss sg13_lv_nmos w=0.685u l=0.13u ng=1 ad=0.233p pd=2.05u as=0.233p ps=2.05u
xp_pdn1_drv gpdn1 pdn1_nand vdd vdd sg13_lv_pmos w=2.525u l=0.13u ng=1 ad=0.859p pd=5.73u as=0.859p ps=5.73u
xn_pdn1_drv gpdn1 pdn1_nand vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1 ad=0.354p pd=2.76u as=0.354p ps=2.76u
xp_pdn2_bus pdn2_nand dp_bus vdd vdd sg13_lv_pmos w=0.755u l=0.13u ng=1 ad=0.257p pd=2.19u as=0.257p ps=2.19u
xp_pdn2_code pdn2_nand pdn2 vdd vdd sg13_lv_pmos w=0.755u l=0.13u ng=1 ad=0.257p pd=2.19u as=0.257p ps=2.19u
xn_pdn2_bus pdn2_nand dp_bus pdn2_stack vss sg13_lv_nmos w=1.005u l=0.13u ng=1 ad=0.342p pd=2.69u as=0.342p ps=2.69u
xn_pdn2_code pdn2_stack pdn2 vss vss sg13_lv_nmos w=1.005u l=0.13u ng=1 ad=0.342p pd=2.69u as=0.342p ps=2.69u
xp_pdn2_drv gpdn2 pdn2_nand vdd vdd sg13_lv_pmos w=3.57u l=0.13u ng=2 ad=0.607p pd=4.25u as=1.214p ps=8.50u
xn_pdn2_drv gpdn2 pdn2_nand vss vss sg13_lv_nmos w=1.51u l=0.13u ng=1 ad=0.513p pd=3.70u as=0.513p ps=3.70u
xp_pdn3_bus pdn3_nand dp_bus vdd vdd sg13_lv_pmos w=1.095u l=0.13u ng=1 ad=0.372p pd=2.87u as=0.372p ps=2.87u
xp_pdn3_code pdn3_nand pdn3 vdd vdd sg13_lv_pmos w=1.095u l=0.13u ng=1 ad=0.372p pd=2.87u as=0.372p ps=2.87u
xn_pdn3_bus pdn3_nand dp_bus pdn3_stack vss sg13_lv_nmos w=1.445u l=0.13u ng=1 ad=0.491p pd=3.57u as=0.491p ps=3.57u
xn_pdn3_code pdn3_stack pdn3 vss vss sg13_lv_nmos w=1.445u l=0.13u ng=1 ad=0.491p pd=3.57u as=0.491p ps=3.57u
xp_pdn3_drv gpdn3 pdn3_nand vdd vdd sg13_lv_pmos w=5.205u l=0.13u ng=2 ad=0.885p pd=5.88u as=1.770p ps=11.77u
xn_pdn3_drv gpdn3 pdn3_nand vss vss sg13_lv_nmos w=2.245u l=0.13u ng=1 ad=0.763p pd=5.17u as=0.763p ps=5.17u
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
