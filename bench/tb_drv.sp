tx_drv output stage, two sides into 100 ohm

.include spice/tx_predrv.sp
.include spice/tx_drv.sp

* Supply the core
vdd vdd 0 {vdd}
vss vss 0 0

* Stand in for the regulator at code 27 (400 mV)
vreg vreg 0 0.4
rreg vreg vs 1
creg vs 0 1n

* Drive the code bits, hs_en and park through 1 kohm
ven enin 0 {vdd}
ren enin hs_en 1k
vpark parkin 0 0
rpark parkin park 1k
vc_mup0 cin_mup0 0 0
rc_mup0 cin_mup0 mup0 1k
vc_mup1 cin_mup1 0 0
rc_mup1 cin_mup1 mup1 1k
vc_mup2 cin_mup2 0 0
rc_mup2 cin_mup2 mup2 1k
vc_mup3 cin_mup3 0 0
rc_mup3 cin_mup3 mup3 1k
vc_mup4 cin_mup4 0 {vdd}
rc_mup4 cin_mup4 mup4 1k
vc_mup5 cin_mup5 0 {vdd}
rc_mup5 cin_mup5 mup5 1k
vc_pup0 cin_pup0 0 0
rc_pup0 cin_pup0 pup0 1k
vc_pup1 cin_pup1 0 0
rc_pup1 cin_pup1 pup1 1k
vc_pup2 cin_pup2 0 0
rc_pup2 cin_pup2 pup2 1k
vc_pup3 cin_pup3 0 0
rc_pup3 cin_pup3 pup3 1k
vc_pup4 cin_pup4 0 0
rc_pup4 cin_pup4 pup4 1k
vc_mdn0 cin_mdn0 0 0
rc_mdn0 cin_mdn0 mdn0 1k
vc_mdn1 cin_mdn1 0 0
rc_mdn1 cin_mdn1 mdn1 1k
vc_mdn2 cin_mdn2 0 0
rc_mdn2 cin_mdn2 mdn2 1k
vc_mdn3 cin_mdn3 0 0
rc_mdn3 cin_mdn3 mdn3 1k
vc_mdn4 cin_mdn4 0 {vdd}
rc_mdn4 cin_mdn4 mdn4 1k
vc_mdn5 cin_mdn5 0 {vdd}
rc_mdn5 cin_mdn5 mdn5 1k
vc_pdn0 cin_pdn0 0 0
rc_pdn0 cin_pdn0 pdn0 1k
vc_pdn1 cin_pdn1 0 0
rc_pdn1 cin_pdn1 pdn1 1k
vc_pdn2 cin_pdn2 0 0
rc_pdn2 cin_pdn2 pdn2 1k
vc_pdn3 cin_pdn3 0 0
rc_pdn3 cin_pdn3 pdn3 1k
vc_pdn4 cin_pdn4 0 0
rc_pdn4 cin_pdn4 pdn4 1k

* Send 18 bits at 2.4 Gb/s with 40 ps edges behind 200 ohm
vdm src_dm 0 pwl(
+ 0 0
+ 2646.7p 0 2686.7p {vdd}
+ 4313.3p {vdd} 4353.3p 0
+ 4730.0p 0 4770.0p {vdd}
+ 5146.7p {vdd} 5186.7p 0
+ 5563.3p 0 5603.3p {vdd}
+ 6396.7p {vdd} 6436.7p 0
+ 7646.7p 0 7686.7p {vdd}
+ 8063.3p {vdd} 8103.3p 0)
rdm src_dm dm 200
vdmb src_dmb 0 pwl(
+ 0 {vdd}
+ 2646.7p {vdd} 2686.7p 0
+ 4313.3p 0 4353.3p {vdd}
+ 4730.0p {vdd} 4770.0p 0
+ 5146.7p 0 5186.7p {vdd}
+ 5563.3p {vdd} 5603.3p 0
+ 6396.7p 0 6436.7p {vdd}
+ 7646.7p {vdd} 7686.7p 0
+ 8063.3p 0 8103.3p {vdd})
rdmb src_dmb dmb 200
vdp src_dp 0 pwl(
+ 0 0
+ 3063.3p 0 3103.3p {vdd}
+ 4730.0p {vdd} 4770.0p 0
+ 5146.7p 0 5186.7p {vdd}
+ 5563.3p {vdd} 5603.3p 0
+ 5980.0p 0 6020.0p {vdd}
+ 6813.3p {vdd} 6853.3p 0
+ 8063.3p 0 8103.3p {vdd})
rdp src_dp dp 200
vdpb src_dpb 0 pwl(
+ 0 {vdd}
+ 3063.3p {vdd} 3103.3p 0
+ 4730.0p 0 4770.0p {vdd}
+ 5146.7p {vdd} 5186.7p 0
+ 5563.3p 0 5603.3p {vdd}
+ 5980.0p {vdd} 6020.0p 0
+ 6813.3p 0 6853.3p {vdd}
+ 8063.3p {vdd} 8103.3p 0)
rdpb src_dpb dpb 200

* Build side p as connected and side n with swapped data
xpre_p vdd vss dm dmb dp dpb hs_en park mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0_p gmup1_p gmup2_p gmup3_p gmup4_p gmup5_p gpup0_p gpup1_p gpup2_p gpup3_p gpup4_p gmdn0_p gmdn1_p gmdn2_p gmdn3_p gmdn4_p gmdn5_p gpdn0_p gpdn1_p gpdn2_p gpdn3_p gpdn4_p tx_predrv
xdrv_p vs_drvp vss_drvp gmup0_p gmup1_p gmup2_p gmup3_p gmup4_p gmup5_p gpup0_p gpup1_p gpup2_p gpup3_p gpup4_p gmdn0_p gmdn1_p gmdn2_p gmdn3_p gmdn4_p gmdn5_p gpdn0_p gpdn1_p gpdn2_p gpdn3_p gpdn4_p pad_drvp tx_drv
* Load the gate routes, and add the drawn driver's wiring and pad route, as tx_lane does
cw_gmup0_p gmup0_p vss 4.8f
cw_gmup1_p gmup1_p vss 5.6f
cw_gmup2_p gmup2_p vss 7.2f
cw_gmup3_p gmup3_p vss 10.4f
cw_gmup4_p gmup4_p vss 16.8f
cw_gmup5_p gmup5_p vss 29.6f
cw_gpup0_p gpup0_p vss 4.8f
cw_gpup1_p gpup1_p vss 5.6f
cw_gpup2_p gpup2_p vss 7.2f
cw_gpup3_p gpup3_p vss 10.4f
cw_gpup4_p gpup4_p vss 16.8f
cw_gmdn0_p gmdn0_p vss 4.8f
cw_gmdn1_p gmdn1_p vss 5.6f
cw_gmdn2_p gmdn2_p vss 7.2f
cw_gmdn3_p gmdn3_p vss 10.4f
cw_gmdn4_p gmdn4_p vss 16.8f
cw_gmdn5_p gmdn5_p vss 29.6f
cw_gpdn0_p gpdn0_p vss 4.8f
cw_gpdn1_p gpdn1_p vss 5.6f
cw_gpdn2_p gpdn2_p vss 7.2f
cw_gpdn3_p gpdn3_p vss 10.4f
cw_gpdn4_p gpdn4_p vss 16.8f
rw_vsp vs vs_drvp 0.137
rw_vssp vss_drvp vss 0.137
rw_padp pad_drvp padp 0.273
cw_padp padp vss 20f
xpre_n vdd vss dmb dm dpb dp hs_en park mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0_n gmup1_n gmup2_n gmup3_n gmup4_n gmup5_n gpup0_n gpup1_n gpup2_n gpup3_n gpup4_n gmdn0_n gmdn1_n gmdn2_n gmdn3_n gmdn4_n gmdn5_n gpdn0_n gpdn1_n gpdn2_n gpdn3_n gpdn4_n tx_predrv
xdrv_n vs_drvn vss_drvn gmup0_n gmup1_n gmup2_n gmup3_n gmup4_n gmup5_n gpup0_n gpup1_n gpup2_n gpup3_n gpup4_n gmdn0_n gmdn1_n gmdn2_n gmdn3_n gmdn4_n gmdn5_n gpdn0_n gpdn1_n gpdn2_n gpdn3_n gpdn4_n pad_drvn tx_drv
* Load the gate routes, and add the drawn driver's wiring and pad route, as tx_lane does
cw_gmup0_n gmup0_n vss 4.8f
cw_gmup1_n gmup1_n vss 5.6f
cw_gmup2_n gmup2_n vss 7.2f
cw_gmup3_n gmup3_n vss 10.4f
cw_gmup4_n gmup4_n vss 16.8f
cw_gmup5_n gmup5_n vss 29.6f
cw_gpup0_n gpup0_n vss 4.8f
cw_gpup1_n gpup1_n vss 5.6f
cw_gpup2_n gpup2_n vss 7.2f
cw_gpup3_n gpup3_n vss 10.4f
cw_gpup4_n gpup4_n vss 16.8f
cw_gmdn0_n gmdn0_n vss 4.8f
cw_gmdn1_n gmdn1_n vss 5.6f
cw_gmdn2_n gmdn2_n vss 7.2f
cw_gmdn3_n gmdn3_n vss 10.4f
cw_gmdn4_n gmdn4_n vss 16.8f
cw_gmdn5_n gmdn5_n vss 29.6f
cw_gpdn0_n gpdn0_n vss 4.8f
cw_gpdn1_n gpdn1_n vss 5.6f
cw_gpdn2_n gpdn2_n vss 7.2f
cw_gpdn3_n gpdn3_n vss 10.4f
cw_gpdn4_n gpdn4_n vss 16.8f
rw_vsn vs vs_drvn 0.137
rw_vssn vss_drvn vss 0.137
rw_padn pad_drvn padn 0.273
cw_padn padn vss 20f

* Load the pads and terminate
cpadp padp 0 200f
cpadn padn 0 200f
rterm padp padn 100

.control
set num_threads=1
option noinit

* Read the DC point at k = 0 (data low, side n pulls up)
op
let vddv = v(vdd)
set vddset = $&vddv
let vsdc = v(vs)
let iterm = (v(padn) - v(padp)) / 100
let swing = 2000 * (v(padn) - v(padp))
let rpu = (v(vs) - v(padn)) / iterm
let rpd = v(padp) / iterm
echo "swing_k0_mvppd = $&swing"
echo "r_pu_dc_ohm = $&rpu"
echo "r_pd_dc_ohm = $&rpd"
echo "vs_dc_mv = $&vsdc"
let vlev = v(padn) - v(padp)
set vlevset = $&vlev

* Measure the pad edge at k = 0 on the first rising bit
tran 5p 6n
let vd = v(padp) - v(padn)
let th20 = -0.6 * $vlevset
let th80 = 0.6 * $vlevset
meas tran t20 when vd=$&th20 rise=1 from=2.5n
meas tran t80 when vd=$&th80 rise=1 from=2.5n
let edge = (t80 - t20) * 1e12
echo "pad_edge_ps = $&edge"
meas tran f80 when vd=$&th80 fall=1 from=4.2n
meas tran f20 when vd=$&th20 fall=1 from=4.2n
let fedge = (f20 - f80) * 1e12
echo "pad_fall_edge_ps = $&fedge"

* Take the pre-driver energy of both sides over the 8 bits from 2.5 ns
meas tran qvdd integ i(vdd) from=2.5n to=5.83333n
let epb = -qvdd * $vddset / 8 * 1e12
echo "predrv_energy_pj_bit = $&epb"

* Switch to k = 15 (main 32, post 16) for pull-up and pull-down
alter vc_mup4 dc=0
alter vc_mdn4 dc=0
alter vc_pup4 dc=$vddset
alter vc_pdn4 dc=$vddset
op
let swk15 = 2000 * (v(padn) - v(padp))
echo "swing_k15_repeat_mvppd = $&swk15"

* Compare the transition bit with the fourth repeated bit
tran 5p 5n
let vd = v(padp) - v(padn)
meas tran tcross when vd=0 rise=1 from=2.5n
let ttrans = tcross + 0.5 * 416.667p
let trep = tcross + 3.5 * 416.667p
meas tran vtrans find vd at=$&ttrans
meas tran vrep find vd at=$&trep
let deemph = 20 * log10(vtrans / vrep)
echo "deemph_k15_db = $&deemph"

* Turn every group on to time all 22 gates
alter vc_mup4 dc=$vddset
alter vc_mdn4 dc=$vddset
foreach g mup0 mup1 mup2 mup3 pup0 pup1 pup2 pup3 mdn0 mdn1 mdn2 mdn3 pdn0 pdn1 pdn2 pdn3
  alter vc_$g dc=$vddset
end
tran 5p 5.6n
let half = $vddset / 2
let lo = 0.2 * $vddset
let hi = 0.8 * $vddset
meas tran tdm when v(dm)=$&half rise=1 from=2.5n
meas tran tdp when v(dp)=$&half rise=1 from=2.9n
meas tran tdmf when v(dm)=$&half fall=1 from=4.2n
meas tran tdpf when v(dp)=$&half fall=1 from=4.6n
let dmin = 1
let dmax = 0
let bmin = 1
let bmax = 0
let kindmax = 0
let kmin = 1
let kmax = 0
let kbmin = 1
let kbmax = 0
foreach g gmup0_p gmup1_p gmup2_p gmup3_p gmup4_p gmup5_p
  meas tran tg when v($g)=$&half rise=1 from=2.5n
  let dl = tg - tdm
  let dmin = min(dmin, dl)
  let dmax = max(dmax, dl)
  let kmin = min(kmin, dl)
  let kmax = max(kmax, dl)
  let dps = dl * 1e12
  echo "delay_$g = $&dps"
  meas tran tg when v($g)=$&half fall=1 from=4.2n
  let bl = tg - tdmf
  let bmin = min(bmin, bl)
  let bmax = max(bmax, bl)
  let kbmin = min(kbmin, bl)
  let kbmax = max(kbmax, bl)
  let bps = bl * 1e12
  echo "delay_back_$g = $&bps"
end
let kskew = (kmax - kmin) * 1e12
let kbskew = (kbmax - kbmin) * 1e12
echo "gate_skew_mup_ps = $&kskew"
echo "gate_skew_mup_back_ps = $&kbskew"
let kindmax = max(kindmax, max(kskew, kbskew))
let kmin = 1
let kmax = 0
let kbmin = 1
let kbmax = 0
foreach g gmdn0_p gmdn1_p gmdn2_p gmdn3_p gmdn4_p gmdn5_p
  meas tran tg when v($g)=$&half fall=1 from=2.5n
  let dl = tg - tdm
  let dmin = min(dmin, dl)
  let dmax = max(dmax, dl)
  let kmin = min(kmin, dl)
  let kmax = max(kmax, dl)
  let dps = dl * 1e12
  echo "delay_$g = $&dps"
  meas tran tg when v($g)=$&half rise=1 from=4.2n
  let bl = tg - tdmf
  let bmin = min(bmin, bl)
  let bmax = max(bmax, bl)
  let kbmin = min(kbmin, bl)
  let kbmax = max(kbmax, bl)
  let bps = bl * 1e12
  echo "delay_back_$g = $&bps"
end
let kskew = (kmax - kmin) * 1e12
let kbskew = (kbmax - kbmin) * 1e12
echo "gate_skew_mdn_ps = $&kskew"
echo "gate_skew_mdn_back_ps = $&kbskew"
let kindmax = max(kindmax, max(kskew, kbskew))
let kmin = 1
let kmax = 0
let kbmin = 1
let kbmax = 0
foreach g gpdn0_p gpdn1_p gpdn2_p gpdn3_p gpdn4_p
  meas tran tg when v($g)=$&half rise=1 from=2.9n
  let dl = tg - tdp
  let dmin = min(dmin, dl)
  let dmax = max(dmax, dl)
  let kmin = min(kmin, dl)
  let kmax = max(kmax, dl)
  let dps = dl * 1e12
  echo "delay_$g = $&dps"
  meas tran tg when v($g)=$&half fall=1 from=4.6n
  let bl = tg - tdpf
  let bmin = min(bmin, bl)
  let bmax = max(bmax, bl)
  let kbmin = min(kbmin, bl)
  let kbmax = max(kbmax, bl)
  let bps = bl * 1e12
  echo "delay_back_$g = $&bps"
end
let kskew = (kmax - kmin) * 1e12
let kbskew = (kbmax - kbmin) * 1e12
echo "gate_skew_pdn_ps = $&kskew"
echo "gate_skew_pdn_back_ps = $&kbskew"
let kindmax = max(kindmax, max(kskew, kbskew))
let kmin = 1
let kmax = 0
let kbmin = 1
let kbmax = 0
foreach g gpup0_p gpup1_p gpup2_p gpup3_p gpup4_p
  meas tran tg when v($g)=$&half fall=1 from=2.9n
  let dl = tg - tdp
  let dmin = min(dmin, dl)
  let dmax = max(dmax, dl)
  let kmin = min(kmin, dl)
  let kmax = max(kmax, dl)
  let dps = dl * 1e12
  echo "delay_$g = $&dps"
  meas tran tg when v($g)=$&half rise=1 from=4.6n
  let bl = tg - tdpf
  let bmin = min(bmin, bl)
  let bmax = max(bmax, bl)
  let kbmin = min(kbmin, bl)
  let kbmax = max(kbmax, bl)
  let bps = bl * 1e12
  echo "delay_back_$g = $&bps"
end
let kskew = (kmax - kmin) * 1e12
let kbskew = (kbmax - kbmin) * 1e12
echo "gate_skew_pup_ps = $&kskew"
echo "gate_skew_pup_back_ps = $&kbskew"
let kindmax = max(kindmax, max(kskew, kbskew))
let skew = (dmax - dmin) * 1e12
echo "gate_skew_ps = $&skew"
let skewboth = (max(dmax, bmax) - min(dmin, bmin)) * 1e12
echo "gate_skew_both_ps = $&skewboth"
echo "gate_skew_kind_ps = $&kindmax"

* Take each data input load from the charge of its rising edge
meas tran qdm integ i(vdm) from=2.55n to=3.0n
meas tran qdp integ i(vdp) from=2.97n to=3.42n
let cdm = -qdm / $vddset / 2 * 1e15
let cdp = -qdp / $vddset / 2 * 1e15
echo "dm_load_ff = $&cdm"
echo "dp_load_ff = $&cdp"

* Measure 20 to 80 % gate edges of the largest and smallest groups
foreach g gmup5_p gmup0_p gpdn4_p gpdn0_p
  meas tran r1 when v($g)=$&lo rise=1 from=2.5n
  meas tran r2 when v($g)=$&hi rise=1 from=2.5n
  meas tran f1 when v($g)=$&hi fall=1 from=4.2n
  meas tran f2 when v($g)=$&lo fall=1 from=4.2n
  let re = (r2 - r1) * 1e12
  let fe = (f2 - f1) * 1e12
  echo "rise_$g = $&re"
  echo "fall_$g = $&fe"
end

* Set the long profile's legs at codes 46/44, k = 13 (main 33/31, post 13/13)
alter vc_mup0 dc=$vddset
alter vc_mup1 dc=0
alter vc_mup2 dc=0
alter vc_mup3 dc=0
alter vc_mup4 dc=0
alter vc_mup5 dc=$vddset
alter vc_pup0 dc=$vddset
alter vc_pup1 dc=0
alter vc_pup2 dc=$vddset
alter vc_pup3 dc=$vddset
alter vc_pup4 dc=0
alter vc_mdn0 dc=$vddset
alter vc_mdn1 dc=$vddset
alter vc_mdn2 dc=$vddset
alter vc_mdn3 dc=$vddset
alter vc_mdn4 dc=$vddset
alter vc_mdn5 dc=0
alter vc_pdn0 dc=$vddset
alter vc_pdn1 dc=0
alter vc_pdn2 dc=$vddset
alter vc_pdn3 dc=$vddset
alter vc_pdn4 dc=0

* Take the pre-driver energy over 14 bits in which dm toggles 7 times
* The window starts 0.95 ns after the first counted dm edge, so that every counted edge has reached the gates.
tran 5p 9.5n
meas tran qlong integ i(vdd) from=3.6n to=9.43333n
let elong = -qlong * $vddset / 14 * 1e12
echo "predrv_energy_long_pj_bit = $&elong"

* Park the pads: hs_en low, park high, the held pull-down legs on
* The enabled pull-down gates (main 31, post 13) must be high and every pull-up gate low.
alter ven dc=0
alter vpark dc=$vddset
op
let parkp = 1000 * abs(v(padp))
let parkn = 1000 * abs(v(padn))
let parkmax = max(parkp, parkn)
let parkdiff = 1000 * abs(v(padp) - v(padn))
echo "park_pad_mv = $&parkmax"
echo "park_diff_mv = $&parkdiff"
let gmax = 0
foreach g gmup0_p gmup0_n gmup1_p gmup1_n gmup2_p gmup2_n gmup3_p gmup3_n gmup4_p gmup4_n gmup5_p gmup5_n gpup0_p gpup0_n gpup1_p gpup1_n gpup2_p gpup2_n gpup3_p gpup3_n gpup4_p gpup4_n
  let gmax = max(gmax, abs(v($g)))
end
let gmaxmv = 1000 * gmax
echo "park_pullup_gate_mv = $&gmaxmv"
let gmin = 10
foreach g gmdn0_p gmdn0_n gmdn1_p gmdn1_n gmdn2_p gmdn2_n gmdn3_p gmdn3_n gmdn4_p gmdn4_n gpdn0_p gpdn0_n gpdn2_p gpdn2_n gpdn3_p gpdn3_n
  let gmin = min(gmin, v($g))
end
let gminmv = 1000 * gmin
echo "park_pulldown_gate_min_mv = $&gminmv"

* Turn everything off: hs_en and park low
alter vpark dc=0
op
let gmax = 0
foreach g gmup0_p gmup0_n gmup1_p gmup1_n gmup2_p gmup2_n gmup3_p gmup3_n gmup4_p gmup4_n gmup5_p gmup5_n gmdn0_p gmdn0_n gmdn1_p gmdn1_n gmdn2_p gmdn2_n gmdn3_p gmdn3_n gmdn4_p gmdn4_n gmdn5_p gmdn5_n gpup0_p gpup0_n gpup1_p gpup1_n gpup2_p gpup2_n gpup3_p gpup3_n gpup4_p gpup4_n gpdn0_p gpdn0_n gpdn1_p gpdn1_n gpdn2_p gpdn2_n gpdn3_p gpdn3_n gpdn4_p gpdn4_n
  let gmax = max(gmax, abs(v($g)))
end
let gmaxuv = 1e6 * gmax
echo "off_gate_max_uv = $&gmaxuv"
.endc
.end
