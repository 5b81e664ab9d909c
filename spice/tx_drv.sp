* tx_drv one side NMOS-over-NMOS driver
.subckt tx_drv vs vss
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4 pad

* Unit legs: a 1u x 7.9u rppd of about 2.2 kohm in series with a 10u/0.13u pull-up switch or a 3.4u/0.13u
* pull-down switch (two fingers each). The pull-up switch is sized so that the highest swing at slow devices and
* -40 C stays within the 36 to 60 code window with mismatch, which also keeps the rppd above 80 % of the leg at tt
* and the Vs/2 to 3Vs/4 change near 1 %. The pull-down switch sees the whole supply on its gate and its source on
* ground, so a third of the width still keeps it under a tenth of the leg (about 220 ohm against the pull-up's
* 120 at tt) and takes about 0.35 pF off the pad. The pull-down code moves a few steps up.
* The block is drawn, so its wire loads come from the extraction. The gate and pad routes and the
* wiring resistance outside it are placed by tx_lane.

* Connect main pull-up groups
xn_mup0 vs gmup0 mup0_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup0 mup0_mid pad vss rppd w=1u l=7.9u m=1
xn_mup1 vs gmup1 mup1_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=2 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup1 mup1_mid pad vss rppd w=1u l=7.9u m=2
xn_mup2 vs gmup2 mup2_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=4 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup2 mup2_mid pad vss rppd w=1u l=7.9u m=4
xn_mup3 vs gmup3 mup3_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=8 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup3 mup3_mid pad vss rppd w=1u l=7.9u m=8
xn_mup4 vs gmup4 mup4_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=16 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup4 mup4_mid pad vss rppd w=1u l=7.9u m=16
xn_mup5 vs gmup5 mup5_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=32 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_mup5 mup5_mid pad vss rppd w=1u l=7.9u m=32

* Connect post pull-up groups
xn_pup0 vs gpup0 pup0_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pup0 pup0_mid pad vss rppd w=1u l=7.9u m=1
xn_pup1 vs gpup1 pup1_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=2 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pup1 pup1_mid pad vss rppd w=1u l=7.9u m=2
xn_pup2 vs gpup2 pup2_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=4 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pup2 pup2_mid pad vss rppd w=1u l=7.9u m=4
xn_pup3 vs gpup3 pup3_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=8 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pup3 pup3_mid pad vss rppd w=1u l=7.9u m=8
xn_pup4 vs gpup4 pup4_mid vss sg13_lv_nmos w=10u l=0.13u ng=2 m=16 ad=1.700p pd=10.68u as=3.400p ps=21.36u
xr_pup4 pup4_mid pad vss rppd w=1u l=7.9u m=16

* Connect main pull-down groups
xr_mdn0 pad mdn0_mid vss rppd w=1u l=7.9u m=1
xn_mdn0 mdn0_mid gmdn0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_mdn1 pad mdn1_mid vss rppd w=1u l=7.9u m=2
xn_mdn1 mdn1_mid gmdn1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_mdn2 pad mdn2_mid vss rppd w=1u l=7.9u m=4
xn_mdn2 mdn2_mid gmdn2 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_mdn3 pad mdn3_mid vss rppd w=1u l=7.9u m=8
xn_mdn3 mdn3_mid gmdn3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_mdn4 pad mdn4_mid vss rppd w=1u l=7.9u m=16
xn_mdn4 mdn4_mid gmdn4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_mdn5 pad mdn5_mid vss rppd w=1u l=7.9u m=32
xn_mdn5 mdn5_mid gmdn5 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=32 ad=0.578p pd=4.08u as=1.156p ps=8.16u

* Connect post pull-down groups
xr_pdn0 pad pdn0_mid vss rppd w=1u l=7.9u m=1
xn_pdn0 pdn0_mid gpdn0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=1 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_pdn1 pad pdn1_mid vss rppd w=1u l=7.9u m=2
xn_pdn1 pdn1_mid gpdn1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=2 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_pdn2 pad pdn2_mid vss rppd w=1u l=7.9u m=4
xn_pdn2 pdn2_mid gpdn2 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=4 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_pdn3 pad pdn3_mid vss rppd w=1u l=7.9u m=8
xn_pdn3 pdn3_mid gpdn3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=8 ad=0.578p pd=4.08u as=1.156p ps=8.16u
xr_pdn4 pad pdn4_mid vss rppd w=1u l=7.9u m=16
xn_pdn4 pdn4_mid gpdn4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 m=16 ad=0.578p pd=4.08u as=1.156p ps=8.16u

.ends tx_drv
