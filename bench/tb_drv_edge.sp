tx_drv pad edge at code 48 and pad capacitance, one side into 50 ohm

.include spice/tx_predrv.sp
.include spice/tx_drv.sp

* Supply the core
vdd vdd 0 {vdd}
vss vss 0 0

* Stand in for the regulator at code 27 (400 mV)
vreg vreg 0 0.4
rreg vreg vs 1
creg vs 0 1n

* Drive hs_en, park and the code bits through 1 kohm, code 48 (main 48, post 0)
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

* Send 0 1 1 1 1 0 0 0 at 2.4 Gb/s with 40 ps edges behind 200 ohm; the post
* inputs carry the inverse of the previous bit, as tx_mux41 drives them
vdm src_dm 0 pwl(0 0 1000p 0 1040p {vdd} 2666.7p {vdd} 2706.7p 0)
rdm src_dm dm 200
vdmb src_dmb 0 pwl(0 {vdd} 1000p {vdd} 1040p 0 2666.7p 0 2706.7p {vdd})
rdmb src_dmb dmb 200
vdp src_dp 0 pwl(0 {vdd} 1416.7p {vdd} 1456.7p 0 3083.3p 0 3123.3p {vdd})
rdp src_dp dp 200
vdpb src_dpb 0 pwl(0 0 1416.7p 0 1456.7p {vdd} 3083.3p {vdd} 3123.3p 0)
rdpb src_dpb dpb 200

* Build one side with the lane's estimated routes and driver wiring
xpre vdd vss dm dmb dp dpb hs_en park mup0 mup1 mup2 mup3 mup4 mup5 pup0 pup1 pup2 pup3 pup4 mdn0 mdn1 mdn2 mdn3 mdn4 mdn5 pdn0 pdn1 pdn2 pdn3 pdn4
+ gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4 gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4 tx_predrv
xdrv vs_drv vss_drv gmup0 gmup1 gmup2 gmup3 gmup4 gmup5 gpup0 gpup1 gpup2 gpup3 gpup4
+ gmdn0 gmdn1 gmdn2 gmdn3 gmdn4 gmdn5 gpdn0 gpdn1 gpdn2 gpdn3 gpdn4 pad_drv tx_drv
cw_gmup0 gmup0 vss 4.8f
cw_gmup1 gmup1 vss 5.6f
cw_gmup2 gmup2 vss 7.2f
cw_gmup3 gmup3 vss 10.4f
cw_gmup4 gmup4 vss 16.8f
cw_gmup5 gmup5 vss 29.6f
cw_gpup0 gpup0 vss 4.8f
cw_gpup1 gpup1 vss 5.6f
cw_gpup2 gpup2 vss 7.2f
cw_gpup3 gpup3 vss 10.4f
cw_gpup4 gpup4 vss 16.8f
cw_gmdn0 gmdn0 vss 4.8f
cw_gmdn1 gmdn1 vss 5.6f
cw_gmdn2 gmdn2 vss 7.2f
cw_gmdn3 gmdn3 vss 10.4f
cw_gmdn4 gmdn4 vss 16.8f
cw_gmdn5 gmdn5 vss 29.6f
cw_gpdn0 gpdn0 vss 4.8f
cw_gpdn1 gpdn1 vss 5.6f
cw_gpdn2 gpdn2 vss 7.2f
cw_gpdn3 gpdn3 vss 10.4f
cw_gpdn4 gpdn4 vss 16.8f
rw_vs vs vs_drv 0.137
rw_vss vss_drv vss 0.137
* The probe source carries the driver's own pad current for the capacitance.
vprobe pad_wire pad_drv 0
rw_pad pad_wire pad 0.273
cw_pad pad vss 20f

* Load the pad and terminate half of 100 ohm into Vs/2
cpad pad 0 200f
vmid mid 0 dc 0.2 ac 1
rterm pad mid 50

.control
set num_threads=1
option noinit

* Find the pad levels and both 20 to 80 % edges
tran 2p 4.2n
meas tran vlow avg v(pad) from=0.6n to=0.95n
meas tran vhigh avg v(pad) from=2.3n to=2.65n
let swing = vhigh - vlow
let lo = vlow + 0.2 * swing
let hi = vlow + 0.8 * swing
meas tran tr20 when v(pad)=$&lo rise=1 from=0.95n
meas tran tr80 when v(pad)=$&hi rise=1 from=0.95n
meas tran tf80 when v(pad)=$&hi fall=1 from=2.65n
meas tran tf20 when v(pad)=$&lo fall=1 from=2.65n
let ui = 416.667p
let rise_ui = (tr80 - tr20) / ui
let fall_ui = (tf20 - tf80) / ui
let swing_mv = 1000 * swing
echo "pad_swing_mv = $&swing_mv"
* A level that did not settle or an edge found out of order gives no figure.
let found = (swing gt 0.05) * (tr80 gt tr20) * (tf20 gt tf80)
if found gt 0
  let edge_ui = max(rise_ui, fall_ui)
  let rise_ps = 1e12 * (tr80 - tr20)
  let fall_ps = 1e12 * (tf20 - tf80)
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "rise_ui = $&rise_ui"
  echo "fall_ui = $&fall_ui"
  echo "edge_ui = $&edge_ui"
  let edge_ratio = max(rise_ps, fall_ps) / min(rise_ps, fall_ps)
  echo "edge_ratio = $&edge_ratio"
else
  echo "tb_drv_edge: pad levels or edges not found"
end

* Turn every leg off and take the driver's own pad admittance at 1.2 GHz
alter vc_mup4 dc=0
alter vc_mup5 dc=0
alter vc_mdn4 dc=0
alter vc_mdn5 dc=0
ac lin 1 1.2g 1.2g
let ydrv = i(vprobe) / v(pad_drv)
let cpad_f = imag(ydrv) / (2 * pi * 1.2e9)
let pad_cap_ff = 1e15 * cpad_f
if pad_cap_ff gt 0
  echo "pad_cap_ff = $&pad_cap_ff"
else
  echo "tb_drv_edge: pad capacitance not found"
end
.endc
.end
