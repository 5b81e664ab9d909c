* Tahven transmitter lane

.subckt tx_lane vdd vss vref ck0_in ck90_in ck180_in ck270_in rst
+ s0 s1 s2 s3 s4 s5 s6 s7 hs_en park
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4
+ mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ c0 c1 c2 c3 c4 vreg_en bleed sclk wclk outp outn vs

* clocks
xclkbuf vdd vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv tx_clkbuf
xclkdiv vdd vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* 100 um routes from the drawn tx_clkbuf to tx_mux41 (the ckdiv route is tx_clkdiv's own)
cw_ck0 ck0 vss 20f
cw_ck90 ck90 vss 20f
cw_ck180 ck180 vss 20f
cw_ck270 ck270 vss 20f
cw_ckb0 ckb0 vss 20f
cw_ckb90 ckb90 vss 20f
cw_ckb180 ckb180 vss 20f
cw_ckb270 ckb270 vss 20f

* serialiser
xser84 vdd vss s0 s1 s2 s3 s4 s5 s6 s7 ck300 ck300b q0 q1 q2 q3 tx_ser84
xmux41 vdd vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41

* routes from the drawn tx_mux41 to both pre-drivers, 100 um each
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f

* side p
xpredrvp vdd vss dm dmb dp dpb hs_en park
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p tx_predrv
xdrvp vsp vssp
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p padp tx_drv
* gate routes from the pre-driver, 20 um plus 4 um per leg
cw_gmup0p gmup0p vss 4.8f
cw_gmup1p gmup1p vss 5.6f
cw_gmup2p gmup2p vss 7.2f
cw_gmup3p gmup3p vss 10.4f
cw_gmup4p gmup4p vss 16.8f
cw_gmup5p gmup5p vss 29.6f
cw_gpup0p gpup0p vss 4.8f
cw_gpup1p gpup1p vss 5.6f
cw_gpup2p gpup2p vss 7.2f
cw_gpup3p gpup3p vss 10.4f
cw_gpup4p gpup4p vss 16.8f
cw_gmdn0p gmdn0p vss 4.8f
cw_gmdn1p gmdn1p vss 5.6f
cw_gmdn2p gmdn2p vss 7.2f
cw_gmdn3p gmdn3p vss 10.4f
cw_gmdn4p gmdn4p vss 16.8f
cw_gmdn5p gmdn5p vss 29.6f
cw_gpdn0p gpdn0p vss 4.8f
cw_gpdn1p gpdn1p vss 5.6f
cw_gpdn2p gpdn2p vss 7.2f
cw_gpdn3p gpdn3p vss 10.4f
cw_gpdn4p gpdn4p vss 16.8f
* drawn driver wiring as its layout script prints it, and the 100 um pad route
rw_vsp vs vsp 0.137
rw_vssp vssp vss 0.137
rw_padp padp outp 0.273
cw_padp outp vss 20f

* side n, data swapped
xpredrvn vdd vss dmb dm dpb dp hs_en park
+ mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n tx_predrv
xdrvn vsn vssn
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n padn tx_drv
* gate routes from the pre-driver, 20 um plus 4 um per leg
cw_gmup0n gmup0n vss 4.8f
cw_gmup1n gmup1n vss 5.6f
cw_gmup2n gmup2n vss 7.2f
cw_gmup3n gmup3n vss 10.4f
cw_gmup4n gmup4n vss 16.8f
cw_gmup5n gmup5n vss 29.6f
cw_gpup0n gpup0n vss 4.8f
cw_gpup1n gpup1n vss 5.6f
cw_gpup2n gpup2n vss 7.2f
cw_gpup3n gpup3n vss 10.4f
cw_gpup4n gpup4n vss 16.8f
cw_gmdn0n gmdn0n vss 4.8f
cw_gmdn1n gmdn1n vss 5.6f
cw_gmdn2n gmdn2n vss 7.2f
cw_gmdn3n gmdn3n vss 10.4f
cw_gmdn4n gmdn4n vss 16.8f
cw_gmdn5n gmdn5n vss 29.6f
cw_gpdn0n gpdn0n vss 4.8f
cw_gpdn1n gpdn1n vss 5.6f
cw_gpdn2n gpdn2n vss 7.2f
cw_gpdn3n gpdn3n vss 10.4f
cw_gpdn4n gpdn4n vss 16.8f
* drawn driver wiring as its layout script prints it, and the 100 um pad route
rw_vsn vs vsn 0.137
rw_vssn vssn vss 0.137
rw_padn padn outn 0.273
cw_padn outn vss 20f

* driver supply
* The calibration replica and comparator hang on vs beside this level, in the
* calibration benches, and are off while data runs.
xvreg vdd vss vref c0 c1 c2 c3 c4 vreg_en bleed vs tx_vreg

.ends tx_lane
