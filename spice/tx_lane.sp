* Tahven transmitter lane

.subckt tx_lane vdd vss vref ck0_in ck90_in ck180_in ck270_in rst
+ s0 s1 s2 s3 s4 s5 s6 s7 hs_en
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4
+ mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ c0 c1 c2 c3 c4 vreg_en bleed sclk wclk outp outn vs

* clocks
xclkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv tx_clkbuf
xclkdiv vdd vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* serialiser
xser84 vdd vss s0 s1 s2 s3 s4 s5 s6 s7 ck300 ck300b q0 q1 q2 q3 tx_ser84
xmux41 vdd vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41

* routes from the drawn tx_mux41 to both pre-drivers, 100 um each
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f

* side p
xpredrvp vdd vss dm dmb dp dpb hs_en
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p tx_predrv
xdrvp vs vss
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p outp tx_drv

* side n, data swapped
xpredrvn vdd vss dmb dm dpb dp hs_en
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n tx_predrv
xdrvn vs vss
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n outn tx_drv

* driver supply
* The calibration replica and comparator hang on vs beside this level, in the
* calibration benches, and are off while data runs.
xvreg vdd vss vref c0 c1 c2 c3 c4 vreg_en bleed vs tx_vreg

.ends tx_lane
