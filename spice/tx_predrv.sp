* tx_predrv one side pre-driver
.subckt tx_predrv vdd vss dm dmb dp dpb hs_en park
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4

* Gate dm with hs_en onto the main pull-up bus
* The pull-up buses reuse the pull-down buses' AOI21 with the park input tied off, so that the
* four data inputs see the same load and the same first stage.
xp_dm_aoi_d dm_aoi_mid dm dm_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dm_aoi_e dm_aoi_mid hs_en dm_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dm_aoi_k dm_aoi_mid vss vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u $ park input tied off
xn_dm_aoi_d dm_aoi dm dm_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dm_aoi_e dm_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dm_aoi_k dm_aoi vss vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u $ park input tied off
xp_dm_bus dm_bus dm_aoi vdd vdd sg13_lv_pmos w=5.85u l=0.13u ng=2 ad=0.994p pd=6.53u as=1.989p ps=13.06u
xn_dm_bus dm_bus dm_aoi vss vss sg13_lv_nmos w=2.66u l=0.13u ng=1 ad=0.904p pd=6.00u as=0.904p ps=6.00u

* Gate dpb with hs_en onto the post pull-up bus
xp_dpb_aoi_d dpb_aoi_mid dpb dpb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dpb_aoi_e dpb_aoi_mid hs_en dpb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dpb_aoi_k dpb_aoi_mid vss vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u $ park input tied off
xn_dpb_aoi_d dpb_aoi dpb dpb_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dpb_aoi_e dpb_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dpb_aoi_k dpb_aoi vss vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u $ park input tied off
xp_dpb_bus dpb_bus dpb_aoi vdd vdd sg13_lv_pmos w=4.60u l=0.13u ng=2 ad=0.782p pd=5.28u as=1.564p ps=10.56u
xn_dpb_bus dpb_bus dpb_aoi vss vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.711p pd=4.86u as=0.711p ps=4.86u

* Gate dmb with hs_en, or park, onto the main pull-down bus
xp_dmb_aoi_d dmb_aoi_mid dmb dmb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dmb_aoi_e dmb_aoi_mid hs_en dmb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dmb_aoi_k dmb_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u
xn_dmb_aoi_d dmb_aoi dmb dmb_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dmb_aoi_e dmb_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dmb_aoi_k dmb_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u
xp_dmb_bus dmb_bus dmb_aoi vdd vdd sg13_lv_pmos w=4.81u l=0.13u ng=2 ad=0.817p pd=5.49u as=1.635p ps=10.98u
xn_dmb_bus dmb_bus dmb_aoi vss vss sg13_lv_nmos w=2.19u l=0.13u ng=1 ad=0.743p pd=5.05u as=0.743p ps=5.05u

* Gate dp with hs_en, or park, onto the post pull-down bus
xp_dp_aoi_d dp_aoi_mid dp dp_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dp_aoi_e dp_aoi_mid hs_en dp_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dp_aoi_k dp_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u
xn_dp_aoi_d dp_aoi dp dp_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dp_aoi_e dp_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dp_aoi_k dp_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u
xp_dp_bus dp_bus dp_aoi vdd vdd sg13_lv_pmos w=3.86u l=0.13u ng=2 ad=0.657p pd=4.54u as=1.313p ps=9.08u
xn_dp_bus dp_bus dp_aoi vss vss sg13_lv_nmos w=1.76u l=0.13u ng=1 ad=0.597p pd=4.19u as=0.597p ps=4.19u

* Drive main pull-up gates from the dm bus
* Each group is a NAND2 of its bus and its code bit (code device next to vss) and an inverter
* sized for its legs and routes, so a group that is off holds its gate low, costs no gate charge
* and loads the bus as much as when it is on. Each group's widths are trimmed so that the gates
* of one kind cross within 3 ps of each other at tt.
* Edge offset: every pull-up inverter has P/N 3.0 and every pull-down inverter P/N 1.5, so the
* pull-up gates rise early and fall late against the pull-down gates. The two ratios are the
* minimum of the common mode on the two-side deck. Wider offsets even out the pad edges but
* raise the common mode, because the gates' own coupling into the pads no longer cancels.
xp_mup0_bus mup0_nand dm_bus vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.200p pd=1.86u as=0.200p ps=1.86u
xp_mup0_code mup0_nand mup0 vdd vdd sg13_lv_pmos w=0.59u l=0.13u ng=1 ad=0.200p pd=1.86u as=0.200p ps=1.86u
xn_mup0_bus mup0_nand dm_bus mup0_stack vss sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.273p pd=2.29u as=0.273p ps=2.29u
xn_mup0_code mup0_stack mup0 vss vss sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.273p pd=2.29u as=0.273p ps=2.29u
xp_mup0_drv gmup0 mup0_nand vdd vdd sg13_lv_pmos w=3.13u l=0.13u ng=2 ad=0.532p pd=3.81u as=1.064p ps=7.62u
xn_mup0_drv gmup0 mup0_nand vss vss sg13_lv_nmos w=0.96u l=0.13u ng=1 ad=0.325p pd=2.59u as=0.325p ps=2.59u
xp_mup1_bus mup1_nand dm_bus vdd vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.300p pd=2.44u as=0.300p ps=2.44u
xp_mup1_code mup1_nand mup1 vdd vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.300p pd=2.44u as=0.300p ps=2.44u
xn_mup1_bus mup1_nand dm_bus mup1_stack vss sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xn_mup1_code mup1_stack mup1 vss vss sg13_lv_nmos w=1.18u l=0.13u ng=1 ad=0.400p pd=3.03u as=0.400p ps=3.03u
xp_mup1_drv gmup1 mup1_nand vdd vdd sg13_lv_pmos w=4.59u l=0.13u ng=2 ad=0.780p pd=5.27u as=1.560p ps=10.53u
xn_mup1_drv gmup1 mup1_nand vss vss sg13_lv_nmos w=1.43u l=0.13u ng=1 ad=0.487p pd=3.55u as=0.487p ps=3.55u
xp_mup2_bus mup2_nand dm_bus vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.476p pd=3.48u as=0.476p ps=3.48u
xp_mup2_code mup2_nand mup2 vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.476p pd=3.48u as=0.476p ps=3.48u
xn_mup2_bus mup2_nand dm_bus mup2_stack vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xn_mup2_code mup2_stack mup2 vss vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xp_mup2_drv gmup2 mup2_nand vdd vdd sg13_lv_pmos w=7.15u l=0.13u ng=3 ad=1.620p pd=10.89u as=1.620p ps=10.89u
xn_mup2_drv gmup2 mup2_nand vss vss sg13_lv_nmos w=2.27u l=0.13u ng=1 ad=0.773p pd=5.23u as=0.773p ps=5.23u
xp_mup3_bus mup3_nand dm_bus vdd vdd sg13_lv_pmos w=2.21u l=0.13u ng=1 ad=0.750p pd=5.09u as=0.750p ps=5.09u
xp_mup3_code mup3_nand mup3 vdd vdd sg13_lv_pmos w=2.21u l=0.13u ng=1 ad=0.750p pd=5.09u as=0.750p ps=5.09u
xn_mup3_bus mup3_nand dm_bus mup3_stack vss sg13_lv_nmos w=2.77u l=0.13u ng=1 ad=0.941p pd=6.22u as=0.941p ps=6.22u
xn_mup3_code mup3_stack mup3 vss vss sg13_lv_nmos w=2.77u l=0.13u ng=1 ad=0.941p pd=6.22u as=0.941p ps=6.22u
xp_mup3_drv gmup3 mup3_nand vdd vdd sg13_lv_pmos w=10.80u l=0.13u ng=4 ad=1.835p pd=12.16u as=2.753p ps=18.24u
xn_mup3_drv gmup3 mup3_nand vss vss sg13_lv_nmos w=3.59u l=0.13u ng=2 ad=0.610p pd=4.27u as=1.219p ps=8.53u
xp_mup4_bus mup4_nand dm_bus vdd vdd sg13_lv_pmos w=3.42u l=0.13u ng=2 ad=0.581p pd=4.10u as=1.161p ps=8.19u
xp_mup4_code mup4_nand mup4 vdd vdd sg13_lv_pmos w=3.42u l=0.13u ng=2 ad=0.581p pd=4.10u as=1.161p ps=8.19u
xn_mup4_bus mup4_nand dm_bus mup4_stack vss sg13_lv_nmos w=4.38u l=0.13u ng=2 ad=0.745p pd=5.06u as=1.490p ps=10.13u
xn_mup4_code mup4_stack mup4 vss vss sg13_lv_nmos w=4.38u l=0.13u ng=2 ad=0.745p pd=5.06u as=1.490p ps=10.13u
xp_mup4_drv gmup4 mup4_nand vdd vdd sg13_lv_pmos w=17.10u l=0.13u ng=6 ad=2.906p pd=19.14u as=3.875p ps=25.51u
xn_mup4_drv gmup4 mup4_nand vss vss sg13_lv_nmos w=5.55u l=0.13u ng=2 ad=0.944p pd=6.23u as=1.887p ps=12.46u
xp_mup5_bus mup5_nand dm_bus vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xp_mup5_code mup5_nand mup5 vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xn_mup5_bus mup5_nand dm_bus mup5_stack vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xn_mup5_code mup5_stack mup5 vss vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xp_mup5_drv gmup5 mup5_nand vdd vdd sg13_lv_pmos w=28.76u l=0.13u ng=10 ad=4.889p pd=32.16u as=5.867p ps=38.59u
xn_mup5_drv gmup5 mup5_nand vss vss sg13_lv_nmos w=9.59u l=0.13u ng=4 ad=1.630p pd=10.95u as=2.444p ps=16.42u

* Drive post pull-up gates from the dpb bus
xp_pup0_bus pup0_nand dpb_bus vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.190p pd=1.80u as=0.190p ps=1.80u
xp_pup0_code pup0_nand pup0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.190p pd=1.80u as=0.190p ps=1.80u
xn_pup0_bus pup0_nand dpb_bus pup0_stack vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.254p pd=2.18u as=0.254p ps=2.18u
xn_pup0_code pup0_stack pup0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.254p pd=2.18u as=0.254p ps=2.18u
xp_pup0_drv gpup0 pup0_nand vdd vdd sg13_lv_pmos w=2.92u l=0.13u ng=1 ad=0.991p pd=6.51u as=0.991p ps=6.51u
xn_pup0_drv gpup0 pup0_nand vss vss sg13_lv_nmos w=0.91u l=0.13u ng=1 ad=0.308p pd=2.49u as=0.308p ps=2.49u
xp_pup1_bus pup1_nand dpb_bus vdd vdd sg13_lv_pmos w=0.89u l=0.13u ng=1 ad=0.304p pd=2.47u as=0.304p ps=2.47u
xp_pup1_code pup1_nand pup1 vdd vdd sg13_lv_pmos w=0.89u l=0.13u ng=1 ad=0.304p pd=2.47u as=0.304p ps=2.47u
xn_pup1_bus pup1_nand dpb_bus pup1_stack vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.398p pd=3.02u as=0.398p ps=3.02u
xn_pup1_code pup1_stack pup1 vss vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.398p pd=3.02u as=0.398p ps=3.02u
xp_pup1_drv gpup1 pup1_nand vdd vdd sg13_lv_pmos w=4.56u l=0.13u ng=2 ad=0.776p pd=5.24u as=1.551p ps=10.48u
xn_pup1_drv gpup1 pup1_nand vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.494p pd=3.59u as=0.494p ps=3.59u
xp_pup2_bus pup2_nand dpb_bus vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 ad=0.487p pd=3.54u as=0.487p ps=3.54u
xp_pup2_code pup2_nand pup2 vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 ad=0.487p pd=3.54u as=0.487p ps=3.54u
xn_pup2_bus pup2_nand dpb_bus pup2_stack vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xn_pup2_code pup2_stack pup2 vss vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.623p pd=4.34u as=0.623p ps=4.34u
xp_pup2_drv gpup2 pup2_nand vdd vdd sg13_lv_pmos w=7.15u l=0.13u ng=3 ad=1.620p pd=10.89u as=1.620p ps=10.89u
xn_pup2_drv gpup2 pup2_nand vss vss sg13_lv_nmos w=2.33u l=0.13u ng=1 ad=0.791p pd=5.33u as=0.791p ps=5.33u
xp_pup3_bus pup3_nand dpb_bus vdd vdd sg13_lv_pmos w=2.23u l=0.13u ng=1 ad=0.758p pd=5.14u as=0.758p ps=5.14u
xp_pup3_code pup3_nand pup3 vdd vdd sg13_lv_pmos w=2.23u l=0.13u ng=1 ad=0.758p pd=5.14u as=0.758p ps=5.14u
xn_pup3_bus pup3_nand dpb_bus pup3_stack vss sg13_lv_nmos w=2.73u l=0.13u ng=1 ad=0.928p pd=6.14u as=0.928p ps=6.14u
xn_pup3_code pup3_stack pup3 vss vss sg13_lv_nmos w=2.73u l=0.13u ng=1 ad=0.928p pd=6.14u as=0.928p ps=6.14u
xp_pup3_drv gpup3 pup3_nand vdd vdd sg13_lv_pmos w=10.64u l=0.13u ng=4 ad=1.809p pd=12.00u as=2.714p ps=18.01u
xn_pup3_drv gpup3 pup3_nand vss vss sg13_lv_nmos w=3.62u l=0.13u ng=2 ad=0.616p pd=4.30u as=1.231p ps=8.60u
xp_pup4_bus pup4_nand dpb_bus vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xp_pup4_code pup4_nand pup4 vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xn_pup4_bus pup4_nand dpb_bus pup4_stack vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xn_pup4_code pup4_stack pup4 vss vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xp_pup4_drv gpup4 pup4_nand vdd vdd sg13_lv_pmos w=16.77u l=0.13u ng=6 ad=2.850p pd=18.81u as=3.800p ps=25.07u
xn_pup4_drv gpup4 pup4_nand vss vss sg13_lv_nmos w=5.59u l=0.13u ng=2 ad=0.950p pd=6.27u as=1.900p ps=12.54u

* Drive main pull-down gates from the dmb bus
xp_mdn0_bus mdn0_nand dmb_bus vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=0.116p pd=1.36u as=0.116p ps=1.36u
xp_mdn0_code mdn0_nand mdn0 vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 ad=0.116p pd=1.36u as=0.116p ps=1.36u
xn_mdn0_bus mdn0_nand dmb_bus mdn0_stack vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.154p pd=1.58u as=0.154p ps=1.58u
xn_mdn0_code mdn0_stack mdn0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.154p pd=1.58u as=0.154p ps=1.58u
xp_mdn0_drv gmdn0 mdn0_nand vdd vdd sg13_lv_pmos w=1.41u l=0.13u ng=1 ad=0.480p pd=3.50u as=0.480p ps=3.50u
xn_mdn0_drv gmdn0 mdn0_nand vss vss sg13_lv_nmos w=0.89u l=0.13u ng=1 ad=0.301p pd=2.45u as=0.301p ps=2.45u
xp_mdn1_bus mdn1_nand dmb_bus vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xp_mdn1_code mdn1_nand mdn1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p pd=1.68u as=0.170p ps=1.68u
xn_mdn1_bus mdn1_nand dmb_bus mdn1_stack vss sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.226p pd=2.01u as=0.226p ps=2.01u
xn_mdn1_code mdn1_stack mdn1 vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.226p pd=2.01u as=0.226p ps=2.01u
xp_mdn1_drv gmdn1 mdn1_nand vdd vdd sg13_lv_pmos w=2.07u l=0.13u ng=1 ad=0.704p pd=4.82u as=0.704p ps=4.82u
xn_mdn1_drv gmdn1 mdn1_nand vss vss sg13_lv_nmos w=1.30u l=0.13u ng=1 ad=0.443p pd=3.29u as=0.443p ps=3.29u
xp_mdn2_bus mdn2_nand dmb_bus vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 ad=0.258p pd=2.20u as=0.258p ps=2.20u
xp_mdn2_code mdn2_nand mdn2 vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 ad=0.258p pd=2.20u as=0.258p ps=2.20u
xn_mdn2_bus mdn2_nand dmb_bus mdn2_stack vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.338p pd=2.67u as=0.338p ps=2.67u
xn_mdn2_code mdn2_stack mdn2 vss vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.338p pd=2.67u as=0.338p ps=2.67u
xp_mdn2_drv gmdn2 mdn2_nand vdd vdd sg13_lv_pmos w=3.10u l=0.13u ng=2 ad=0.528p pd=3.78u as=1.055p ps=7.57u
xn_mdn2_drv gmdn2 mdn2_nand vss vss sg13_lv_nmos w=1.97u l=0.13u ng=1 ad=0.670p pd=4.62u as=0.670p ps=4.62u
xp_mdn3_bus mdn3_nand dmb_bus vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.384p pd=2.94u as=0.384p ps=2.94u
xp_mdn3_code mdn3_nand mdn3 vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.384p pd=2.94u as=0.384p ps=2.94u
xn_mdn3_bus mdn3_nand dmb_bus mdn3_stack vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.498p pd=3.61u as=0.498p ps=3.61u
xn_mdn3_code mdn3_stack mdn3 vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 ad=0.498p pd=3.61u as=0.498p ps=3.61u
xp_mdn3_drv gmdn3 mdn3_nand vdd vdd sg13_lv_pmos w=4.57u l=0.13u ng=2 ad=0.776p pd=5.25u as=1.553p ps=10.49u
xn_mdn3_drv gmdn3 mdn3_nand vss vss sg13_lv_nmos w=2.93u l=0.13u ng=1 ad=0.997p pd=6.55u as=0.997p ps=6.55u
xp_mdn4_bus mdn4_nand dmb_bus vdd vdd sg13_lv_pmos w=1.69u l=0.13u ng=1 ad=0.574p pd=4.06u as=0.574p ps=4.06u
xp_mdn4_code mdn4_nand mdn4 vdd vdd sg13_lv_pmos w=1.69u l=0.13u ng=1 ad=0.574p pd=4.06u as=0.574p ps=4.06u
xn_mdn4_bus mdn4_nand dmb_bus mdn4_stack vss sg13_lv_nmos w=2.11u l=0.13u ng=1 ad=0.717p pd=4.90u as=0.717p ps=4.90u
xn_mdn4_code mdn4_stack mdn4 vss vss sg13_lv_nmos w=2.11u l=0.13u ng=1 ad=0.717p pd=4.90u as=0.717p ps=4.90u
xp_mdn4_drv gmdn4 mdn4_nand vdd vdd sg13_lv_pmos w=6.58u l=0.13u ng=3 ad=1.492p pd=10.14u as=1.492p ps=10.14u
xn_mdn4_drv gmdn4 mdn4_nand vss vss sg13_lv_nmos w=4.39u l=0.13u ng=2 ad=0.746p pd=5.07u as=1.493p ps=10.14u
xp_mdn5_bus mdn5_nand dmb_bus vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xp_mdn5_code mdn5_nand mdn5 vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xn_mdn5_bus mdn5_nand dmb_bus mdn5_stack vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xn_mdn5_code mdn5_stack mdn5 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xp_mdn5_drv gmdn5 mdn5_nand vdd vdd sg13_lv_pmos w=10.27u l=0.13u ng=4 ad=1.746p pd=11.63u as=2.619p ps=17.45u
xn_mdn5_drv gmdn5 mdn5_nand vss vss sg13_lv_nmos w=6.85u l=0.13u ng=3 ad=1.552p pd=10.49u as=1.552p ps=10.49u

* Drive post pull-down gates from the dp bus
xp_pdn0_bus pdn0_nand dp_bus vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_pdn0_code pdn0_nand pdn0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xn_pdn0_bus pdn0_nand dp_bus pdn0_stack vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.135p pd=1.48u as=0.135p ps=1.48u
xn_pdn0_code pdn0_stack pdn0 vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.135p pd=1.48u as=0.135p ps=1.48u
xp_pdn0_drv gpdn0 pdn0_nand vdd vdd sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.422p pd=3.16u as=0.422p ps=3.16u
xn_pdn0_drv gpdn0 pdn0_nand vss vss sg13_lv_nmos w=0.78u l=0.13u ng=1 ad=0.265p pd=2.24u as=0.265p ps=2.24u
xp_pdn1_bus pdn1_nand dp_bus vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xp_pdn1_code pdn1_nand pdn1 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xn_pdn1_bus pdn1_nand dp_bus pdn1_stack vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.227p pd=2.02u as=0.227p ps=2.02u
xn_pdn1_code pdn1_stack pdn1 vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.227p pd=2.02u as=0.227p ps=2.02u
xp_pdn1_drv gpdn1 pdn1_nand vdd vdd sg13_lv_pmos w=2.09u l=0.13u ng=1 ad=0.710p pd=4.85u as=0.710p ps=4.85u
xn_pdn1_drv gpdn1 pdn1_nand vss vss sg13_lv_nmos w=1.32u l=0.13u ng=1 ad=0.449p pd=3.32u as=0.449p ps=3.32u
xp_pdn2_bus pdn2_nand dp_bus vdd vdd sg13_lv_pmos w=0.77u l=0.13u ng=1 ad=0.261p pd=2.22u as=0.261p ps=2.22u
xp_pdn2_code pdn2_nand pdn2 vdd vdd sg13_lv_pmos w=0.77u l=0.13u ng=1 ad=0.261p pd=2.22u as=0.261p ps=2.22u
xn_pdn2_bus pdn2_nand dp_bus pdn2_stack vss sg13_lv_nmos w=1.01u l=0.13u ng=1 ad=0.343p pd=2.70u as=0.343p ps=2.70u
xn_pdn2_code pdn2_stack pdn2 vss vss sg13_lv_nmos w=1.01u l=0.13u ng=1 ad=0.343p pd=2.70u as=0.343p ps=2.70u
xp_pdn2_drv gpdn2 pdn2_nand vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 ad=0.535p pd=3.83u as=1.071p ps=7.66u
xn_pdn2_drv gpdn2 pdn2_nand vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=0.680p pd=4.68u as=0.680p ps=4.68u
xp_pdn3_bus pdn3_nand dp_bus vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xp_pdn3_code pdn3_nand pdn3 vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.379p pd=2.91u as=0.379p ps=2.91u
xn_pdn3_bus pdn3_nand dp_bus pdn3_stack vss sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.494p pd=3.58u as=0.494p ps=3.58u
xn_pdn3_code pdn3_stack pdn3 vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.494p pd=3.58u as=0.494p ps=3.58u
xp_pdn3_drv gpdn3 pdn3_nand vdd vdd sg13_lv_pmos w=4.53u l=0.13u ng=2 ad=0.770p pd=5.21u as=1.540p ps=10.42u
xn_pdn3_drv gpdn3 pdn3_nand vss vss sg13_lv_nmos w=2.90u l=0.13u ng=1 ad=0.986p pd=6.48u as=0.986p ps=6.48u
xp_pdn4_bus pdn4_nand dp_bus vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xp_pdn4_code pdn4_nand pdn4 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xn_pdn4_bus pdn4_nand dp_bus pdn4_stack vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xn_pdn4_code pdn4_stack pdn4 vss vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xp_pdn4_drv gpdn4 pdn4_nand vdd vdd sg13_lv_pmos w=6.45u l=0.13u ng=3 ad=1.462p pd=9.96u as=1.462p ps=9.96u
xn_pdn4_drv gpdn4 pdn4_nand vss vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u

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
