* tx_predrv one side pre-driver
.subckt tx_predrv vdd vss dm dmb dp dpb hs_en
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4

* Every gate is reached through the same four stages: two shared data buffers, then a NAND2 and an
* inverter of its own, both scaled with the group's gate load (0.7u last-stage NMOS per leg, NAND2 at 1/4).
* Equal stage ratios in every group keep the 22 paths matched, and the one-leg groups land on minimum size.
* Code and hs_en are combined off the data path.

* Buffer dm
xp_dma dm_n dm vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p pd=4.18u as=0.595p ps=4.18u
xn_dma dm_n dm vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p pd=2.08u as=0.238p ps=2.08u
xp_dmb dm_buf dm_n vdd vdd sg13_lv_pmos w=8.75u l=0.13u ng=4 ad=1.488p pd=10.11u as=2.231p ps=15.16u
xn_dmb dm_buf dm_n vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.595p pd=4.18u as=1.190p ps=8.36u

* Buffer dmb
xp_dmba dmb_n dmb vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p pd=4.18u as=0.595p ps=4.18u
xn_dmba dmb_n dmb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p pd=2.08u as=0.238p ps=2.08u
xp_dmbb dmb_buf dmb_n vdd vdd sg13_lv_pmos w=8.75u l=0.13u ng=4 ad=1.488p pd=10.11u as=2.231p ps=15.16u
xn_dmbb dmb_buf dmb_n vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.595p pd=4.18u as=1.190p ps=8.36u

* Buffer dp
xp_dpa dp_n dp vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p pd=4.18u as=0.595p ps=4.18u
xn_dpa dp_n dp vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p pd=2.08u as=0.238p ps=2.08u
xp_dpb dp_buf dp_n vdd vdd sg13_lv_pmos w=4.25u l=0.13u ng=2 ad=0.723p pd=4.93u as=1.445p ps=9.86u
xn_dpb dp_buf dp_n vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p pd=4.08u as=0.578p ps=4.08u

* Buffer dpb
xp_dpba dpb_n dpb vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p pd=4.18u as=0.595p ps=4.18u
xn_dpba dpb_n dpb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p pd=2.08u as=0.238p ps=2.08u
xp_dpbb dpb_buf dpb_n vdd vdd sg13_lv_pmos w=4.25u l=0.13u ng=2 ad=0.723p pd=4.93u as=1.445p ps=9.86u
xn_dpbb dpb_buf dpb_n vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p pd=4.08u as=0.578p ps=4.08u

* Drive main pull-up gates from dm
xpa_enmup0 enb_mup0 mup0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup0 enb_mup0 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup0 enb_mup0 mup0 enmup0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup0 enmup0_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup0 en_mup0 enb_mup0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimup0 en_mup0 enb_mup0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmup0 s_mup0 dm_buf vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xpb_dmup0 s_mup0 en_mup0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xna_dmup0 s_mup0 dm_buf dmup0_x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xnb_dmup0 dmup0_x en_mup0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xp_smup0 gmup0 s_mup0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 ad=0.535p pd=3.83u as=1.071p ps=7.66u
xn_smup0 gmup0 s_mup0 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1 ad=0.428p pd=3.20u as=0.428p ps=3.20u
xpa_enmup1 enb_mup1 mup1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup1 enb_mup1 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup1 enb_mup1 mup1 enmup1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup1 enmup1_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup1 en_mup1 enb_mup1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimup1 en_mup1 enb_mup1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmup1 s_mup1 dm_buf vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xpb_dmup1 s_mup1 en_mup1 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xna_dmup1 s_mup1 dm_buf dmup1_x vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xnb_dmup1 dmup1_x en_mup1 vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_smup1 gmup1 s_mup1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u
xn_smup1 gmup1 s_mup1 vss vss sg13_lv_nmos w=1.96u l=0.13u ng=1 ad=0.666p pd=4.60u as=0.666p ps=4.60u
xpa_enmup2 enb_mup2 mup2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup2 enb_mup2 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup2 enb_mup2 mup2 enmup2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup2 enmup2_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup2 en_mup2 enb_mup2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimup2 en_mup2 enb_mup2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmup2 s_mup2 dm_buf vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xpb_dmup2 s_mup2 en_mup2 vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xna_dmup2 s_mup2 dm_buf dmup2_x vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xnb_dmup2 dmup2_x en_mup2 vss vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xp_smup2 gmup2 s_mup2 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=4 ad=1.428p pd=9.76u as=2.142p ps=14.64u
xn_smup2 gmup2 s_mup2 vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2 ad=0.571p pd=4.04u as=1.142p ps=8.08u
xpa_enmup3 enb_mup3 mup3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup3 enb_mup3 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup3 enb_mup3 mup3 enmup3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup3 enmup3_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup3 en_mup3 enb_mup3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimup3 en_mup3 enb_mup3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmup3 s_mup3 dm_buf vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xpb_dmup3 s_mup3 en_mup3 vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xna_dmup3 s_mup3 dm_buf dmup3_x vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xnb_dmup3 dmup3_x en_mup3 vss vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xp_smup3 gmup3 s_mup3 vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=6 ad=2.618p pd=17.44u as=3.491p ps=23.25u
xn_smup3 gmup3 s_mup3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=4 ad=1.047p pd=7.52u as=1.571p ps=11.28u
xpa_enmup4 enb_mup4 mup4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup4 enb_mup4 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup4 enb_mup4 mup4 enmup4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup4 enmup4_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup4 en_mup4 enb_mup4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimup4 en_mup4 enb_mup4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmup4 s_mup4 dm_buf vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xpb_dmup4 s_mup4 en_mup4 vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xna_dmup4 s_mup4 dm_buf dmup4_x vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xnb_dmup4 dmup4_x en_mup4 vss vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xp_smup4 gmup4 s_mup4 vdd vdd sg13_lv_pmos w=29.4u l=0.13u ng=10 ad=4.998p pd=32.80u as=5.998p ps=39.36u
xn_smup4 gmup4 s_mup4 vss vss sg13_lv_nmos w=11.76u l=0.13u ng=4 ad=1.999p pd=13.12u as=2.999p ps=19.68u
xpa_enmup5 enb_mup5 mup5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmup5 enb_mup5 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmup5 enb_mup5 mup5 enmup5_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmup5 enmup5_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimup5 en_mup5 enb_mup5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimup5 en_mup5 enb_mup5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmup5 s_mup5 dm_buf vdd vdd sg13_lv_pmos w=14.82u l=0.13u ng=6 ad=2.519p pd=16.86u as=3.359p ps=22.48u
xpb_dmup5 s_mup5 en_mup5 vdd vdd sg13_lv_pmos w=14.82u l=0.13u ng=6 ad=2.519p pd=16.86u as=3.359p ps=22.48u
xna_dmup5 s_mup5 dm_buf dmup5_x vss sg13_lv_nmos w=8.23u l=0.13u ng=4 ad=1.399p pd=9.59u as=2.099p ps=14.38u
xnb_dmup5 dmup5_x en_mup5 vss vss sg13_lv_nmos w=8.23u l=0.13u ng=4 ad=1.399p pd=9.59u as=2.099p ps=14.38u
xp_smup5 gmup5 s_mup5 vdd vdd sg13_lv_pmos w=57.4u l=0.13u ng=20 ad=9.758p pd=64.20u as=10.734p ps=70.62u
xn_smup5 gmup5 s_mup5 vss vss sg13_lv_nmos w=22.96u l=0.13u ng=8 ad=3.903p pd=25.68u as=4.879p ps=32.10u

* Drive post pull-up gates from dpb
xpa_enpup0 enb_pup0 pup0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpup0 enb_pup0 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpup0 enb_pup0 pup0 enpup0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpup0 enpup0_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipup0 en_pup0 enb_pup0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipup0 en_pup0 enb_pup0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpup0 s_pup0 dpb_buf vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xpb_dpup0 s_pup0 en_pup0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xna_dpup0 s_pup0 dpb_buf dpup0_x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xnb_dpup0 dpup0_x en_pup0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xp_spup0 gpup0 s_pup0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 ad=0.535p pd=3.83u as=1.071p ps=7.66u
xn_spup0 gpup0 s_pup0 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1 ad=0.428p pd=3.20u as=0.428p ps=3.20u
xpa_enpup1 enb_pup1 pup1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpup1 enb_pup1 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpup1 enb_pup1 pup1 enpup1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpup1 enpup1_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipup1 en_pup1 enb_pup1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipup1 en_pup1 enb_pup1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpup1 s_pup1 dpb_buf vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xpb_dpup1 s_pup1 en_pup1 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xna_dpup1 s_pup1 dpb_buf dpup1_x vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xnb_dpup1 dpup1_x en_pup1 vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_spup1 gpup1 s_pup1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u
xn_spup1 gpup1 s_pup1 vss vss sg13_lv_nmos w=1.96u l=0.13u ng=1 ad=0.666p pd=4.60u as=0.666p ps=4.60u
xpa_enpup2 enb_pup2 pup2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpup2 enb_pup2 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpup2 enb_pup2 pup2 enpup2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpup2 enpup2_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipup2 en_pup2 enb_pup2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipup2 en_pup2 enb_pup2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpup2 s_pup2 dpb_buf vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xpb_dpup2 s_pup2 en_pup2 vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xna_dpup2 s_pup2 dpb_buf dpup2_x vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xnb_dpup2 dpup2_x en_pup2 vss vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xp_spup2 gpup2 s_pup2 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=4 ad=1.428p pd=9.76u as=2.142p ps=14.64u
xn_spup2 gpup2 s_pup2 vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2 ad=0.571p pd=4.04u as=1.142p ps=8.08u
xpa_enpup3 enb_pup3 pup3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpup3 enb_pup3 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpup3 enb_pup3 pup3 enpup3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpup3 enpup3_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipup3 en_pup3 enb_pup3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eipup3 en_pup3 enb_pup3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dpup3 s_pup3 dpb_buf vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xpb_dpup3 s_pup3 en_pup3 vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xna_dpup3 s_pup3 dpb_buf dpup3_x vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xnb_dpup3 dpup3_x en_pup3 vss vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xp_spup3 gpup3 s_pup3 vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=6 ad=2.618p pd=17.44u as=3.491p ps=23.25u
xn_spup3 gpup3 s_pup3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=4 ad=1.047p pd=7.52u as=1.571p ps=11.28u
xpa_enpup4 enb_pup4 pup4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpup4 enb_pup4 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpup4 enb_pup4 pup4 enpup4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpup4 enpup4_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipup4 en_pup4 enb_pup4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eipup4 en_pup4 enb_pup4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dpup4 s_pup4 dpb_buf vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xpb_dpup4 s_pup4 en_pup4 vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xna_dpup4 s_pup4 dpb_buf dpup4_x vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xnb_dpup4 dpup4_x en_pup4 vss vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xp_spup4 gpup4 s_pup4 vdd vdd sg13_lv_pmos w=29.4u l=0.13u ng=10 ad=4.998p pd=32.80u as=5.998p ps=39.36u
xn_spup4 gpup4 s_pup4 vss vss sg13_lv_nmos w=11.76u l=0.13u ng=4 ad=1.999p pd=13.12u as=2.999p ps=19.68u

* Drive main pull-down gates from dmb
xpa_enmdn0 enb_mdn0 mdn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn0 enb_mdn0 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn0 enb_mdn0 mdn0 enmdn0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn0 enmdn0_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn0 en_mdn0 enb_mdn0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimdn0 en_mdn0 enb_mdn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmdn0 s_mdn0 dmb_buf vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xpb_dmdn0 s_mdn0 en_mdn0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xna_dmdn0 s_mdn0 dmb_buf dmdn0_x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xnb_dmdn0 dmdn0_x en_mdn0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xp_smdn0 gmdn0 s_mdn0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 ad=0.535p pd=3.83u as=1.071p ps=7.66u
xn_smdn0 gmdn0 s_mdn0 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1 ad=0.428p pd=3.20u as=0.428p ps=3.20u
xpa_enmdn1 enb_mdn1 mdn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn1 enb_mdn1 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn1 enb_mdn1 mdn1 enmdn1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn1 enmdn1_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn1 en_mdn1 enb_mdn1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimdn1 en_mdn1 enb_mdn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmdn1 s_mdn1 dmb_buf vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xpb_dmdn1 s_mdn1 en_mdn1 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xna_dmdn1 s_mdn1 dmb_buf dmdn1_x vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xnb_dmdn1 dmdn1_x en_mdn1 vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_smdn1 gmdn1 s_mdn1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u
xn_smdn1 gmdn1 s_mdn1 vss vss sg13_lv_nmos w=1.96u l=0.13u ng=1 ad=0.666p pd=4.60u as=0.666p ps=4.60u
xpa_enmdn2 enb_mdn2 mdn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn2 enb_mdn2 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn2 enb_mdn2 mdn2 enmdn2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn2 enmdn2_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn2 en_mdn2 enb_mdn2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eimdn2 en_mdn2 enb_mdn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dmdn2 s_mdn2 dmb_buf vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xpb_dmdn2 s_mdn2 en_mdn2 vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xna_dmdn2 s_mdn2 dmb_buf dmdn2_x vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xnb_dmdn2 dmdn2_x en_mdn2 vss vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xp_smdn2 gmdn2 s_mdn2 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=4 ad=1.428p pd=9.76u as=2.142p ps=14.64u
xn_smdn2 gmdn2 s_mdn2 vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2 ad=0.571p pd=4.04u as=1.142p ps=8.08u
xpa_enmdn3 enb_mdn3 mdn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn3 enb_mdn3 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn3 enb_mdn3 mdn3 enmdn3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn3 enmdn3_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn3 en_mdn3 enb_mdn3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimdn3 en_mdn3 enb_mdn3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmdn3 s_mdn3 dmb_buf vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xpb_dmdn3 s_mdn3 en_mdn3 vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xna_dmdn3 s_mdn3 dmb_buf dmdn3_x vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xnb_dmdn3 dmdn3_x en_mdn3 vss vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xp_smdn3 gmdn3 s_mdn3 vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=6 ad=2.618p pd=17.44u as=3.491p ps=23.25u
xn_smdn3 gmdn3 s_mdn3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=4 ad=1.047p pd=7.52u as=1.571p ps=11.28u
xpa_enmdn4 enb_mdn4 mdn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn4 enb_mdn4 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn4 enb_mdn4 mdn4 enmdn4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn4 enmdn4_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn4 en_mdn4 enb_mdn4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimdn4 en_mdn4 enb_mdn4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmdn4 s_mdn4 dmb_buf vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xpb_dmdn4 s_mdn4 en_mdn4 vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xna_dmdn4 s_mdn4 dmb_buf dmdn4_x vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xnb_dmdn4 dmdn4_x en_mdn4 vss vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xp_smdn4 gmdn4 s_mdn4 vdd vdd sg13_lv_pmos w=29.4u l=0.13u ng=10 ad=4.998p pd=32.80u as=5.998p ps=39.36u
xn_smdn4 gmdn4 s_mdn4 vss vss sg13_lv_nmos w=11.76u l=0.13u ng=4 ad=1.999p pd=13.12u as=2.999p ps=19.68u
xpa_enmdn5 enb_mdn5 mdn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enmdn5 enb_mdn5 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enmdn5 enb_mdn5 mdn5 enmdn5_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enmdn5 enmdn5_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eimdn5 en_mdn5 enb_mdn5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eimdn5 en_mdn5 enb_mdn5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dmdn5 s_mdn5 dmb_buf vdd vdd sg13_lv_pmos w=14.82u l=0.13u ng=6 ad=2.519p pd=16.86u as=3.359p ps=22.48u
xpb_dmdn5 s_mdn5 en_mdn5 vdd vdd sg13_lv_pmos w=14.82u l=0.13u ng=6 ad=2.519p pd=16.86u as=3.359p ps=22.48u
xna_dmdn5 s_mdn5 dmb_buf dmdn5_x vss sg13_lv_nmos w=8.23u l=0.13u ng=4 ad=1.399p pd=9.59u as=2.099p ps=14.38u
xnb_dmdn5 dmdn5_x en_mdn5 vss vss sg13_lv_nmos w=8.23u l=0.13u ng=4 ad=1.399p pd=9.59u as=2.099p ps=14.38u
xp_smdn5 gmdn5 s_mdn5 vdd vdd sg13_lv_pmos w=57.4u l=0.13u ng=20 ad=9.758p pd=64.20u as=10.734p ps=70.62u
xn_smdn5 gmdn5 s_mdn5 vss vss sg13_lv_nmos w=22.96u l=0.13u ng=8 ad=3.903p pd=25.68u as=4.879p ps=32.10u

* Drive post pull-down gates from dp
xpa_enpdn0 enb_pdn0 pdn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpdn0 enb_pdn0 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpdn0 enb_pdn0 pdn0 enpdn0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpdn0 enpdn0_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipdn0 en_pdn0 enb_pdn0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipdn0 en_pdn0 enb_pdn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpdn0 s_pdn0 dp_buf vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xpb_dpdn0 s_pdn0 en_pdn0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 ad=0.391p pd=2.98u as=0.391p ps=2.98u
xna_dpdn0 s_pdn0 dp_buf dpdn0_x vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xnb_dpdn0 dpdn0_x en_pdn0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p pd=1.96u as=0.218p ps=1.96u
xp_spdn0 gpdn0 s_pdn0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 ad=0.535p pd=3.83u as=1.071p ps=7.66u
xn_spdn0 gpdn0 s_pdn0 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1 ad=0.428p pd=3.20u as=0.428p ps=3.20u
xpa_enpdn1 enb_pdn1 pdn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpdn1 enb_pdn1 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpdn1 enb_pdn1 pdn1 enpdn1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpdn1 enpdn1_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipdn1 en_pdn1 enb_pdn1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipdn1 en_pdn1 enb_pdn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpdn1 s_pdn1 dp_buf vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xpb_dpdn1 s_pdn1 en_pdn1 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 ad=0.541p pd=3.86u as=0.541p ps=3.86u
xna_dpdn1 s_pdn1 dp_buf dpdn1_x vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xnb_dpdn1 dpdn1_x en_pdn1 vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1 ad=0.299p pd=2.44u as=0.299p ps=2.44u
xp_spdn1 gpdn1 s_pdn1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 ad=0.833p pd=5.58u as=1.666p ps=11.16u
xn_spdn1 gpdn1 s_pdn1 vss vss sg13_lv_nmos w=1.96u l=0.13u ng=1 ad=0.666p pd=4.60u as=0.666p ps=4.60u
xpa_enpdn2 enb_pdn2 pdn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpdn2 enb_pdn2 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpdn2 enb_pdn2 pdn2 enpdn2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpdn2 enpdn2_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipdn2 en_pdn2 enb_pdn2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p pd=2.18u as=0.255p ps=2.18u
xn_eipdn2 en_pdn2 enb_pdn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpa_dpdn2 s_pdn2 dp_buf vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xpb_dpdn2 s_pdn2 en_pdn2 vdd vdd sg13_lv_pmos w=2.47u l=0.13u ng=1 ad=0.840p pd=5.62u as=0.840p ps=5.62u
xna_dpdn2 s_pdn2 dp_buf dpdn2_x vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xnb_dpdn2 dpdn2_x en_pdn2 vss vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ad=0.466p pd=3.42u as=0.466p ps=3.42u
xp_spdn2 gpdn2 s_pdn2 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=4 ad=1.428p pd=9.76u as=2.142p ps=14.64u
xn_spdn2 gpdn2 s_pdn2 vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2 ad=0.571p pd=4.04u as=1.142p ps=8.08u
xpa_enpdn3 enb_pdn3 pdn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpdn3 enb_pdn3 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpdn3 enb_pdn3 pdn3 enpdn3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpdn3 enpdn3_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipdn3 en_pdn3 enb_pdn3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eipdn3 en_pdn3 enb_pdn3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dpdn3 s_pdn3 dp_buf vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xpb_dpdn3 s_pdn3 en_pdn3 vdd vdd sg13_lv_pmos w=4.23u l=0.13u ng=2 ad=0.719p pd=4.91u as=1.438p ps=9.82u
xna_dpdn3 s_pdn3 dp_buf dpdn3_x vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xnb_dpdn3 dpdn3_x en_pdn3 vss vss sg13_lv_nmos w=2.35u l=0.13u ng=1 ad=0.799p pd=5.38u as=0.799p ps=5.38u
xp_spdn3 gpdn3 s_pdn3 vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=6 ad=2.618p pd=17.44u as=3.491p ps=23.25u
xn_spdn3 gpdn3 s_pdn3 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=4 ad=1.047p pd=7.52u as=1.571p ps=11.28u
xpa_enpdn4 enb_pdn4 pdn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xpb_enpdn4 enb_pdn4 hs_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xna_enpdn4 enb_pdn4 pdn4 enpdn4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xnb_enpdn4 enpdn4_x hs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xp_eipdn4 en_pdn4 enb_pdn4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.510p pd=3.68u as=0.510p ps=3.68u
xn_eipdn4 en_pdn4 enb_pdn4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xpa_dpdn4 s_pdn4 dp_buf vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xpb_dpdn4 s_pdn4 en_pdn4 vdd vdd sg13_lv_pmos w=7.76u l=0.13u ng=4 ad=1.319p pd=9.12u as=1.979p ps=13.68u
xna_dpdn4 s_pdn4 dp_buf dpdn4_x vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xnb_dpdn4 dpdn4_x en_pdn4 vss vss sg13_lv_nmos w=4.31u l=0.13u ng=2 ad=0.733p pd=4.99u as=1.465p ps=9.98u
xp_spdn4 gpdn4 s_pdn4 vdd vdd sg13_lv_pmos w=29.4u l=0.13u ng=10 ad=4.998p pd=32.80u as=5.998p ps=39.36u
xn_spdn4 gpdn4 s_pdn4 vss vss sg13_lv_nmos w=11.76u l=0.13u ng=4 ad=1.999p pd=13.12u as=2.999p ps=19.68u

* Load the data input routes and the buffered lines along the 22 groups
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f
cw_dm_buf dm_buf vss 20f
cw_dmb_buf dmb_buf vss 20f
cw_dp_buf dp_buf vss 20f
cw_dpb_buf dpb_buf vss 20f
.ends tx_predrv
