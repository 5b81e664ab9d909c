* Lane level whose pre-drivers take a code input that no bench drives

.subckt tx_lane vdd vss vref ck0_in rst s0 hs_en spare c0 vreg_en bleed sclk outp outn vs
xclkbuf vdd vss ck0_in ck0 ckdiv tx_clkbuf
xclkdiv vdd vss ckdiv rst sclk tx_clkdiv
cw_ck0 ck0 vss 20f
xser84 vdd vss s0 ck0 q0 tx_ser84
xmux41 vdd vss q0 ck0 dm dmb dp dpb tx_mux41
cw_dm dm vss 20f
xpredrvp vdd vss dm dmb dp dpb hs_en vss spare gp tx_predrv
xpredrvn vdd vss dmb dm dpb dp hs_en vss spare gn tx_predrv
cw_gp gp vss 5f
rw_vsp vs vsp 0.137
xdrvp vsp vss gp padp tx_drv
rw_padp padp outp 0.273
rw_vsn vs vsn 0.137
xdrvn vsn vss gn padn tx_drv
rw_padn padn outn 0.273
xvreg vdd vss vref c0 vreg_en bleed vs tx_vreg
.ends tx_lane
