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
xp_dm_bus dm_bus dm_aoi vdd vdd sg13_lv_pmos w=5.85u l=0.13u ng=2 ad=0.994p pd=6.53u as=1.988p ps=13.05u
xn_dm_bus dm_bus dm_aoi vss vss sg13_lv_nmos w=2.66u l=0.13u ng=1 ad=0.904p pd=6.00u as=0.904p ps=6.00u

* Gate dpb with hs_en onto the post pull-up bus
xp_dpb_aoi_d dpb_aoi_mid dpb dpb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dpb_aoi_e dpb_aoi_mid hs_en dpb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dpb_aoi_k dpb_aoi_mid vss vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u $ park input tied off
xn_dpb_aoi_d dpb_aoi dpb dpb_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dpb_aoi_e dpb_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dpb_aoi_k dpb_aoi vss vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u $ park input tied off
xp_dpb_bus dpb_bus dpb_aoi vdd vdd sg13_lv_pmos w=4.59u l=0.13u ng=2 ad=0.781p pd=5.27u as=1.562p ps=10.55u
xn_dpb_bus dpb_bus dpb_aoi vss vss sg13_lv_nmos w=2.09u l=0.13u ng=1 ad=0.710p pd=4.86u as=0.710p ps=4.86u

* Gate dmb with hs_en, or park, onto the main pull-down bus
xp_dmb_aoi_d dmb_aoi_mid dmb dmb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dmb_aoi_e dmb_aoi_mid hs_en dmb_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dmb_aoi_k dmb_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u
xn_dmb_aoi_d dmb_aoi dmb dmb_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dmb_aoi_e dmb_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dmb_aoi_k dmb_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u
xp_dmb_bus dmb_bus dmb_aoi vdd vdd sg13_lv_pmos w=4.81u l=0.13u ng=2 ad=0.817p pd=5.49u as=1.634p ps=10.97u
xn_dmb_bus dmb_bus dmb_aoi vss vss sg13_lv_nmos w=2.18u l=0.13u ng=1 ad=0.743p pd=5.05u as=0.743p ps=5.05u

* Gate dp with hs_en, or park, onto the post pull-down bus
xp_dp_aoi_d dp_aoi_mid dp dp_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dp_aoi_e dp_aoi_mid hs_en dp_aoi vdd sg13_lv_pmos w=1.93u l=0.13u ng=1 ad=0.657p pd=4.55u as=0.657p ps=4.55u
xp_dp_aoi_k dp_aoi_mid park vdd vdd sg13_lv_pmos w=3.87u l=0.13u ng=2 ad=0.657p pd=4.55u as=1.315p ps=9.09u
xn_dp_aoi_d dp_aoi dp dp_aoi_stack vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dp_aoi_e dp_aoi_stack hs_en vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xn_dp_aoi_k dp_aoi park vss vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.149p pd=1.56u as=0.149p ps=1.56u
xp_dp_bus dp_bus dp_aoi vdd vdd sg13_lv_pmos w=3.86u l=0.13u ng=2 ad=0.656p pd=4.54u as=1.312p ps=9.08u
xn_dp_bus dp_bus dp_aoi vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ad=0.596p pd=4.19u as=0.596p ps=4.19u

* Drive main pull-up gates from the dm bus
* Each group is a NAND2 of its bus and its code bit (code device next to vss) and an inverter
* sized for its legs and routes, so a group that is off holds its gate low, costs no gate charge
* and loads the bus as much as when it is on. Each group's widths are trimmed so that the gates
* of one kind cross within 3 ps of each other at tt.
* Edge offset: every pull-up inverter has P/N 4.5 and every pull-down inverter P/N 0.6, so the
* pull-up gates rise early and fall late and the pull-down gates fall early and rise late. The
* pull-up switch stops conducting in the top quarter of its gate's fall, so the slow fall stretches
* the pad's fall to its rise (ratio 1.0 to 1.3 over the corners). A lower pull-up P/N gives less
* common mode on the two-side deck but a pad fall more than 1.5x faster than the rise at ff_cold.
xp_mup0_bus mup0_nand dm_bus vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.189p pd=1.79u as=0.189p ps=1.79u
xp_mup0_code mup0_nand mup0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.189p pd=1.79u as=0.189p ps=1.79u
xn_mup0_bus mup0_nand dm_bus mup0_stack vss sg13_lv_nmos w=0.81u l=0.13u ng=1 ad=0.276p pd=2.30u as=0.276p ps=2.30u
xn_mup0_code mup0_stack mup0 vss vss sg13_lv_nmos w=0.81u l=0.13u ng=1 ad=0.276p pd=2.30u as=0.276p ps=2.30u
xp_mup0_drv gmup0 mup0_nand vdd vdd sg13_lv_pmos w=3.45u l=0.13u ng=2 ad=0.586p pd=4.13u as=1.172p ps=8.26u
xn_mup0_drv gmup0 mup0_nand vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 ad=0.224p pd=2.00u as=0.224p ps=2.00u
xp_mup1_bus mup1_nand dm_bus vdd vdd sg13_lv_pmos w=0.86u l=0.13u ng=1 ad=0.292p pd=2.40u as=0.292p ps=2.40u
xp_mup1_code mup1_nand mup1 vdd vdd sg13_lv_pmos w=0.86u l=0.13u ng=1 ad=0.292p pd=2.40u as=0.292p ps=2.40u
xn_mup1_bus mup1_nand dm_bus mup1_stack vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xn_mup1_code mup1_stack mup1 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u
xp_mup1_drv gmup1 mup1_nand vdd vdd sg13_lv_pmos w=5.11u l=0.13u ng=2 ad=0.869p pd=5.79u as=1.737p ps=11.58u
xn_mup1_drv gmup1 mup1_nand vss vss sg13_lv_nmos w=1.02u l=0.13u ng=1 ad=0.346p pd=2.71u as=0.346p ps=2.71u
xp_mup2_bus mup2_nand dm_bus vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1 ad=0.467p pd=3.43u as=0.467p ps=3.43u
xp_mup2_code mup2_nand mup2 vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1 ad=0.467p pd=3.43u as=0.467p ps=3.43u
xn_mup2_bus mup2_nand dm_bus mup2_stack vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.632p pd=4.40u as=0.632p ps=4.40u
xn_mup2_code mup2_stack mup2 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.632p pd=4.40u as=0.632p ps=4.40u
xp_mup2_drv gmup2 mup2_nand vdd vdd sg13_lv_pmos w=7.91u l=0.13u ng=3 ad=1.793p pd=11.91u as=1.793p ps=11.91u
xn_mup2_drv gmup2 mup2_nand vss vss sg13_lv_nmos w=1.62u l=0.13u ng=1 ad=0.552p pd=3.92u as=0.552p ps=3.92u
xp_mup3_bus mup3_nand dm_bus vdd vdd sg13_lv_pmos w=2.15u l=0.13u ng=1 ad=0.732p pd=4.99u as=0.732p ps=4.99u
xp_mup3_code mup3_nand mup3 vdd vdd sg13_lv_pmos w=2.15u l=0.13u ng=1 ad=0.732p pd=4.99u as=0.732p ps=4.99u
xn_mup3_bus mup3_nand dm_bus mup3_stack vss sg13_lv_nmos w=2.83u l=0.13u ng=1 ad=0.962p pd=6.34u as=0.962p ps=6.34u
xn_mup3_code mup3_stack mup3 vss vss sg13_lv_nmos w=2.83u l=0.13u ng=1 ad=0.962p pd=6.34u as=0.962p ps=6.34u
xp_mup3_drv gmup3 mup3_nand vdd vdd sg13_lv_pmos w=12.04u l=0.13u ng=5 ad=2.456p pd=16.49u as=2.456p ps=16.49u
xn_mup3_drv gmup3 mup3_nand vss vss sg13_lv_nmos w=2.55u l=0.13u ng=1 ad=0.866p pd=5.77u as=0.866p ps=5.77u
xp_mup4_bus mup4_nand dm_bus vdd vdd sg13_lv_pmos w=3.40u l=0.13u ng=2 ad=0.579p pd=4.08u as=1.158p ps=8.17u
xp_mup4_code mup4_nand mup4 vdd vdd sg13_lv_pmos w=3.40u l=0.13u ng=2 ad=0.579p pd=4.08u as=1.158p ps=8.17u
xn_mup4_bus mup4_nand dm_bus mup4_stack vss sg13_lv_nmos w=4.36u l=0.13u ng=2 ad=0.741p pd=5.04u as=1.482p ps=10.08u
xn_mup4_code mup4_stack mup4 vss vss sg13_lv_nmos w=4.36u l=0.13u ng=2 ad=0.741p pd=5.04u as=1.482p ps=10.08u
xp_mup4_drv gmup4 mup4_nand vdd vdd sg13_lv_pmos w=18.54u l=0.13u ng=7 ad=3.602p pd=23.91u as=3.602p ps=23.91u
xn_mup4_drv gmup4 mup4_nand vss vss sg13_lv_nmos w=4.02u l=0.13u ng=2 ad=0.684p pd=4.70u as=1.368p ps=9.41u
xp_mup5_bus mup5_nand dm_bus vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xp_mup5_code mup5_nand mup5 vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=2 ad=1.003p pd=6.58u as=2.006p ps=13.16u
xn_mup5_bus mup5_nand dm_bus mup5_stack vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xn_mup5_code mup5_stack mup5 vss vss sg13_lv_nmos w=7.37u l=0.13u ng=3 ad=1.671p pd=11.19u as=1.671p ps=11.19u
xp_mup5_drv gmup5 mup5_nand vdd vdd sg13_lv_pmos w=31.37u l=0.13u ng=11 ad=5.818p pd=38.30u as=5.818p ps=38.30u
xn_mup5_drv gmup5 mup5_nand vss vss sg13_lv_nmos w=6.97u l=0.13u ng=3 ad=1.580p pd=10.66u as=1.580p ps=10.66u

* Drive post pull-up gates from the dpb bus
xp_pup0_bus pup0_nand dpb_bus vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xp_pup0_code pup0_nand pup0 vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 ad=0.173p pd=1.70u as=0.173p ps=1.70u
xn_pup0_bus pup0_nand dpb_bus pup0_stack vss sg13_lv_nmos w=0.72u l=0.13u ng=1 ad=0.245p pd=2.12u as=0.245p ps=2.12u
xn_pup0_code pup0_stack pup0 vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1 ad=0.245p pd=2.12u as=0.245p ps=2.12u
xp_pup0_drv gpup0 pup0_nand vdd vdd sg13_lv_pmos w=3.07u l=0.13u ng=2 ad=0.522p pd=3.75u as=1.044p ps=7.50u
xn_pup0_drv gpup0 pup0_nand vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xp_pup1_bus pup1_nand dpb_bus vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1 ad=0.295p pd=2.41u as=0.295p ps=2.41u
xp_pup1_code pup1_nand pup1 vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1 ad=0.295p pd=2.41u as=0.295p ps=2.41u
xn_pup1_bus pup1_nand dpb_bus pup1_stack vss sg13_lv_nmos w=1.19u l=0.13u ng=1 ad=0.405p pd=3.06u as=0.405p ps=3.06u
xn_pup1_code pup1_stack pup1 vss vss sg13_lv_nmos w=1.19u l=0.13u ng=1 ad=0.405p pd=3.06u as=0.405p ps=3.06u
xp_pup1_drv gpup1 pup1_nand vdd vdd sg13_lv_pmos w=5.07u l=0.13u ng=2 ad=0.862p pd=5.75u as=1.725p ps=11.51u
xn_pup1_drv gpup1 pup1_nand vss vss sg13_lv_nmos w=1.02u l=0.13u ng=1 ad=0.348p pd=2.73u as=0.348p ps=2.73u
xp_pup2_bus pup2_nand dpb_bus vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.475p pd=3.47u as=0.475p ps=3.47u
xp_pup2_code pup2_nand pup2 vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1 ad=0.475p pd=3.47u as=0.475p ps=3.47u
xn_pup2_bus pup2_nand dpb_bus pup2_stack vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.632p pd=4.40u as=0.632p ps=4.40u
xn_pup2_code pup2_stack pup2 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.632p pd=4.40u as=0.632p ps=4.40u
xp_pup2_drv gpup2 pup2_nand vdd vdd sg13_lv_pmos w=7.91u l=0.13u ng=3 ad=1.793p pd=11.91u as=1.793p ps=11.91u
xn_pup2_drv gpup2 pup2_nand vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 ad=0.561p pd=3.98u as=0.561p ps=3.98u
xp_pup3_bus pup3_nand dpb_bus vdd vdd sg13_lv_pmos w=2.17u l=0.13u ng=1 ad=0.738p pd=5.02u as=0.738p ps=5.02u
xp_pup3_code pup3_nand pup3 vdd vdd sg13_lv_pmos w=2.17u l=0.13u ng=1 ad=0.738p pd=5.02u as=0.738p ps=5.02u
xn_pup3_bus pup3_nand dpb_bus pup3_stack vss sg13_lv_nmos w=2.81u l=0.13u ng=1 ad=0.954p pd=6.29u as=0.954p ps=6.29u
xn_pup3_code pup3_stack pup3 vss vss sg13_lv_nmos w=2.81u l=0.13u ng=1 ad=0.954p pd=6.29u as=0.954p ps=6.29u
xp_pup3_drv gpup3 pup3_nand vdd vdd sg13_lv_pmos w=11.94u l=0.13u ng=4 ad=2.030p pd=13.30u as=3.045p ps=19.95u
xn_pup3_drv gpup3 pup3_nand vss vss sg13_lv_nmos w=2.57u l=0.13u ng=1 ad=0.872p pd=5.81u as=0.872p ps=5.81u
xp_pup4_bus pup4_nand dpb_bus vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xp_pup4_code pup4_nand pup4 vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.585p pd=4.12u as=1.169p ps=8.24u
xn_pup4_bus pup4_nand dpb_bus pup4_stack vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xn_pup4_code pup4_stack pup4 vss vss sg13_lv_nmos w=4.30u l=0.13u ng=2 ad=0.731p pd=4.98u as=1.462p ps=9.96u
xp_pup4_drv gpup4 pup4_nand vdd vdd sg13_lv_pmos w=18.29u l=0.13u ng=7 ad=3.553p pd=23.62u as=3.553p ps=23.62u
xn_pup4_drv gpup4 pup4_nand vss vss sg13_lv_nmos w=4.06u l=0.13u ng=2 ad=0.691p pd=4.74u as=1.382p ps=9.49u

* Drive main pull-down gates from the dmb bus
xp_mdn0_bus mdn0_nand dmb_bus vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 ad=0.119p pd=1.38u as=0.119p ps=1.38u
xp_mdn0_code mdn0_nand mdn0 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 ad=0.119p pd=1.38u as=0.119p ps=1.38u
xn_mdn0_bus mdn0_nand dmb_bus mdn0_stack vss sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.145p pd=1.53u as=0.145p ps=1.53u
xn_mdn0_code mdn0_stack mdn0 vss vss sg13_lv_nmos w=0.43u l=0.13u ng=1 ad=0.145p pd=1.53u as=0.145p ps=1.53u
xp_mdn0_drv gmdn0 mdn0_nand vdd vdd sg13_lv_pmos w=0.83u l=0.13u ng=1 ad=0.283p pd=2.34u as=0.283p ps=2.34u
xn_mdn0_drv gmdn0 mdn0_nand vss vss sg13_lv_nmos w=1.42u l=0.13u ng=1 ad=0.484p pd=3.53u as=0.484p ps=3.53u
xp_mdn1_bus mdn1_nand dmb_bus vdd vdd sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.177p pd=1.72u as=0.177p ps=1.72u
xp_mdn1_code mdn1_nand mdn1 vdd vdd sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.177p pd=1.72u as=0.177p ps=1.72u
xn_mdn1_bus mdn1_nand dmb_bus mdn1_stack vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.219p pd=1.97u as=0.219p ps=1.97u
xn_mdn1_code mdn1_stack mdn1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.219p pd=1.97u as=0.219p ps=1.97u
xp_mdn1_drv gmdn1 mdn1_nand vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=0.427p pd=3.19u as=0.427p ps=3.19u
xn_mdn1_drv gmdn1 mdn1_nand vss vss sg13_lv_nmos w=2.11u l=0.13u ng=1 ad=0.718p pd=4.90u as=0.718p ps=4.90u
xp_mdn2_bus mdn2_nand dmb_bus vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.264p pd=2.23u as=0.264p ps=2.23u
xp_mdn2_code mdn2_nand mdn2 vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.264p pd=2.23u as=0.264p ps=2.23u
xn_mdn2_bus mdn2_nand dmb_bus mdn2_stack vss sg13_lv_nmos w=0.96u l=0.13u ng=1 ad=0.327p pd=2.60u as=0.327p ps=2.60u
xn_mdn2_code mdn2_stack mdn2 vss vss sg13_lv_nmos w=0.96u l=0.13u ng=1 ad=0.327p pd=2.60u as=0.327p ps=2.60u
xp_mdn2_drv gmdn2 mdn2_nand vdd vdd sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.637p pd=4.43u as=0.637p ps=4.43u
xn_mdn2_drv gmdn2 mdn2_nand vss vss sg13_lv_nmos w=3.16u l=0.13u ng=2 ad=0.536p pd=3.84u as=1.073p ps=7.67u
xp_mdn3_bus mdn3_nand dmb_bus vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.395p pd=3.01u as=0.395p ps=3.01u
xp_mdn3_code mdn3_nand mdn3 vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.395p pd=3.01u as=0.395p ps=3.01u
xn_mdn3_bus mdn3_nand dmb_bus mdn3_stack vss sg13_lv_nmos w=1.44u l=0.13u ng=1 ad=0.489p pd=3.56u as=0.489p ps=3.56u
xn_mdn3_code mdn3_stack mdn3 vss vss sg13_lv_nmos w=1.44u l=0.13u ng=1 ad=0.489p pd=3.56u as=0.489p ps=3.56u
xp_mdn3_drv gmdn3 mdn3_nand vdd vdd sg13_lv_pmos w=2.81u l=0.13u ng=1 ad=0.954p pd=6.29u as=0.954p ps=6.29u
xn_mdn3_drv gmdn3 mdn3_nand vss vss sg13_lv_nmos w=4.72u l=0.13u ng=2 ad=0.803p pd=5.40u as=1.606p ps=10.81u
xp_mdn4_bus mdn4_nand dmb_bus vdd vdd sg13_lv_pmos w=1.71u l=0.13u ng=1 ad=0.582p pd=4.10u as=0.582p ps=4.10u
xp_mdn4_code mdn4_nand mdn4 vdd vdd sg13_lv_pmos w=1.71u l=0.13u ng=1 ad=0.582p pd=4.10u as=0.582p ps=4.10u
xn_mdn4_bus mdn4_nand dmb_bus mdn4_stack vss sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.713p pd=4.87u as=0.713p ps=4.87u
xn_mdn4_code mdn4_stack mdn4 vss vss sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.713p pd=4.87u as=0.713p ps=4.87u
xp_mdn4_drv gmdn4 mdn4_nand vdd vdd sg13_lv_pmos w=4.09u l=0.13u ng=2 ad=0.695p pd=4.77u as=1.391p ps=9.54u
xn_mdn4_drv gmdn4 mdn4_nand vss vss sg13_lv_nmos w=6.95u l=0.13u ng=3 ad=1.576p pd=10.63u as=1.576p ps=10.63u
xp_mdn5_bus mdn5_nand dmb_bus vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xp_mdn5_code mdn5_nand mdn5 vdd vdd sg13_lv_pmos w=2.63u l=0.13u ng=1 ad=0.895p pd=5.95u as=0.895p ps=5.95u
xn_mdn5_bus mdn5_nand dmb_bus mdn5_stack vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xn_mdn5_code mdn5_stack mdn5 vss vss sg13_lv_nmos w=3.29u l=0.13u ng=2 ad=0.560p pd=3.97u as=1.119p ps=7.94u
xp_mdn5_drv gmdn5 mdn5_nand vdd vdd sg13_lv_pmos w=6.42u l=0.13u ng=3 ad=1.455p pd=9.92u as=1.455p ps=9.92u
xn_mdn5_drv gmdn5 mdn5_nand vss vss sg13_lv_nmos w=10.70u l=0.13u ng=4 ad=1.819p pd=12.06u as=2.728p ps=18.09u

* Drive post pull-down gates from the dp bus
xp_pdn0_bus pdn0_nand dp_bus vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.103p pd=1.29u as=0.103p ps=1.29u
xp_pdn0_code pdn0_nand pdn0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.103p pd=1.29u as=0.103p ps=1.29u
xn_pdn0_bus pdn0_nand dp_bus pdn0_stack vss sg13_lv_nmos w=0.37u l=0.13u ng=1 ad=0.127p pd=1.43u as=0.127p ps=1.43u
xn_pdn0_code pdn0_stack pdn0 vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 ad=0.127p pd=1.43u as=0.127p ps=1.43u
xp_pdn0_drv gpdn0 pdn0_nand vdd vdd sg13_lv_pmos w=0.73u l=0.13u ng=1 ad=0.248p pd=2.14u as=0.248p ps=2.14u
xn_pdn0_drv gpdn0 pdn0_nand vss vss sg13_lv_nmos w=1.23u l=0.13u ng=1 ad=0.418p pd=3.14u as=0.418p ps=3.14u
xp_pdn1_bus pdn1_nand dp_bus vdd vdd sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.176p pd=1.72u as=0.176p ps=1.72u
xp_pdn1_code pdn1_nand pdn1 vdd vdd sg13_lv_pmos w=0.52u l=0.13u ng=1 ad=0.176p pd=1.72u as=0.176p ps=1.72u
xn_pdn1_bus pdn1_nand dp_bus pdn1_stack vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.222p pd=1.99u as=0.222p ps=1.99u
xn_pdn1_code pdn1_stack pdn1 vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.222p pd=1.99u as=0.222p ps=1.99u
xp_pdn1_drv gpdn1 pdn1_nand vdd vdd sg13_lv_pmos w=1.27u l=0.13u ng=1 ad=0.433p pd=3.23u as=0.433p ps=3.23u
xn_pdn1_drv gpdn1 pdn1_nand vss vss sg13_lv_nmos w=2.10u l=0.13u ng=1 ad=0.715p pd=4.89u as=0.715p ps=4.89u
xp_pdn2_bus pdn2_nand dp_bus vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.264p pd=2.23u as=0.264p ps=2.23u
xp_pdn2_code pdn2_nand pdn2 vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 ad=0.264p pd=2.23u as=0.264p ps=2.23u
xn_pdn2_bus pdn2_nand dp_bus pdn2_stack vss sg13_lv_nmos w=0.98u l=0.13u ng=1 ad=0.335p pd=2.65u as=0.335p ps=2.65u
xn_pdn2_code pdn2_stack pdn2 vss vss sg13_lv_nmos w=0.98u l=0.13u ng=1 ad=0.335p pd=2.65u as=0.335p ps=2.65u
xp_pdn2_drv gpdn2 pdn2_nand vdd vdd sg13_lv_pmos w=1.92u l=0.13u ng=1 ad=0.652p pd=4.52u as=0.652p ps=4.52u
xn_pdn2_drv gpdn2 pdn2_nand vss vss sg13_lv_nmos w=3.15u l=0.13u ng=2 ad=0.536p pd=3.83u as=1.071p ps=7.66u
xp_pdn3_bus pdn3_nand dp_bus vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.386p pd=2.95u as=0.386p ps=2.95u
xp_pdn3_code pdn3_nand pdn3 vdd vdd sg13_lv_pmos w=1.13u l=0.13u ng=1 ad=0.386p pd=2.95u as=0.386p ps=2.95u
xn_pdn3_bus pdn3_nand dp_bus pdn3_stack vss sg13_lv_nmos w=1.43u l=0.13u ng=1 ad=0.488p pd=3.55u as=0.488p ps=3.55u
xn_pdn3_code pdn3_stack pdn3 vss vss sg13_lv_nmos w=1.43u l=0.13u ng=1 ad=0.488p pd=3.55u as=0.488p ps=3.55u
xp_pdn3_drv gpdn3 pdn3_nand vdd vdd sg13_lv_pmos w=2.80u l=0.13u ng=1 ad=0.951p pd=6.27u as=0.951p ps=6.27u
xn_pdn3_drv gpdn3 pdn3_nand vss vss sg13_lv_nmos w=4.61u l=0.13u ng=2 ad=0.783p pd=5.29u as=1.567p ps=10.58u
xp_pdn4_bus pdn4_nand dp_bus vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xp_pdn4_code pdn4_nand pdn4 vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 ad=0.562p pd=3.99u as=0.562p ps=3.99u
xn_pdn4_bus pdn4_nand dp_bus pdn4_stack vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xn_pdn4_code pdn4_stack pdn4 vss vss sg13_lv_nmos w=2.07u l=0.13u ng=1 ad=0.703p pd=4.81u as=0.703p ps=4.81u
xp_pdn4_drv gpdn4 pdn4_nand vdd vdd sg13_lv_pmos w=4.03u l=0.13u ng=2 ad=0.685p pd=4.71u as=1.371p ps=9.42u
xn_pdn4_drv gpdn4 pdn4_nand vss vss sg13_lv_nmos w=6.72u l=0.13u ng=3 ad=1.523p pd=10.32u as=1.523p ps=10.32u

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
