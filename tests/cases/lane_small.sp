* Small lane level

.subckt tx_lane vdd vss vs in out
xclkbuf vdd vss in ck tx_clkbuf
xclkdiv vdd vss ck sclk tx_clkdiv
xser84 vdd vss sclk q tx_ser84
xmux41 vdd vss q ck d
+ tx_mux41
cw_d d vss 20f
xpredrvp vdd vss d gp tx_predrv
xpredrvn vdd vss d gn tx_predrv
xdrvp vs vss gp out tx_drv
xdrvn vs vss gn out tx_drv
xvreg vdd vss vs tx_vreg
.ends tx_lane
