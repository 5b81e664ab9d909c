tx_clkbuf phases at the tx_mux41 pins, tx_mux41 switching the word 0x0086

.include spice/tx_clkbuf.sp
.include spice/tx_clkdiv.sp
.include spice/tx_mux41.sp
.include spice/tx_predrv.sp
.include spice/tx_drv.sp

.param per=1.6666667n ui={per/4} edge=50p start=0.2n
.param width={per/2-edge}

* supplies per block
vclk vddc 0 {vdd}
vmux vddm 0 {vdd}
vss vss 0 0

* Bench phases behind 100 ohm, started as they stand just before ck0
* rises (ck180_in and ck270_in high, ck0_in and ck90_in low).
vp0 p0 0 pulse(0 {vdd} {start} {edge} {edge} {width} {per})
vp1 p1 0 pulse(0 {vdd} {start+ui} {edge} {edge} {width} {per})
vp2 p2 0 pulse({vdd} 0 {start} {edge} {edge} {width} {per})
vp3 p3 0 pulse({vdd} 0 {start+ui} {edge} {edge} {width} {per})
rp0 p0 ck0_in 100
rp1 p1 ck90_in 100
rp2 p2 ck180_in 100
rp3 p3 ck270_in 100

xbuf vddc vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv tx_clkbuf

* 100 um routes from tx_clkbuf to tx_mux41
cw_ck0 ck0 vss 20f
cw_ck90 ck90 vss 20f
cw_ck180 ck180 vss 20f
cw_ck270 ck270 vss 20f
cw_ckb0 ckb0 vss 20f
cw_ckb90 ckb90 vss 20f
cw_ckb180 ckb180 vss 20f
cw_ckb270 ckb270 vss 20f

* divider released from reset after the first period, as in operation
vrst rst 0 pulse({vdd} 0 1.2n 50p 50p 1 2)
xdiv vddc vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* Word 0x0086, bit 0 first, launched 100 ps after the ck180 bench edge
* as tx_ser84 launches it, so that every window of tx_mux41 switches.
.param tq={start+2*ui+edge/2+100p}
vq0 s0 0 0
vq1 s1 0 pulse(0 {vdd} {tq} 40p 40p {per-40p} {4*per})
vq2 s2 0 pulse(0 {vdd} {tq} 40p 40p {per-40p} {4*per})
vq3 s3 0 pulse(0 {vdd} {tq+per} 40p 40p {per-40p} {4*per})
rq0 s0 q0 200
rq1 s1 q1 200
rq2 s2 q2 200
rq3 s3 q3 200
cwq0 q0 0 20f
cwq1 q1 0 20f
cwq2 q2 0 20f
cwq3 q3 0 20f

xmux vddm vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41

* 100 um routes from tx_mux41 to the pre-drivers
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f

* both pre-drivers and their tx_drv arrays at code 48, k = 13, as in the lane
vpre vddp 0 {vdd}
ven hs_en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xpredrvp vddp vss dm dmb dp dpb hs_en lo
+ lo hi lo lo lo hi lo hi hi hi lo lo hi lo lo lo hi lo hi hi hi lo
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p tx_predrv
xdrvp vs vss
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p outp tx_drv
* gate routes and pad route around the drawn driver, as in tx_lane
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
cw_padp outp vss 20f
xpredrvn vddp vss dmb dm dpb dp hs_en lo
+ lo hi lo lo lo hi lo hi hi hi lo lo hi lo lo lo hi lo hi hi hi lo
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n tx_predrv
xdrvn vs vss
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n outn tx_drv
* gate routes and pad route around the drawn driver, as in tx_lane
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
cw_padn outn vss 20f

* regulator at code 27, pads and termination
vreg vreg 0 0.4
rreg vreg vs 1
creg vs 0 1n
cpadp outp 0 200f
cpadn outn 0 200f
rterm outp outn 100

.control
set num_threads=1
let per = 1.6666667e-9
let uit = per/4
let tsettle = 3e-9
tran 4p 8.2n
let vmid = 0.5*v(vddc)[0]

* Measure each phase's edges at the tx_mux41 pins over two periods. The
* place of a phase is ck0's first rising edge after tsettle plus one UI
* per quarter period (ck90 and ckb270 one UI, ck180 and ckb0 two), and
* half a period more for its falling edge. An edge that cannot be
* measured prints 1000 ps.
let t0 = -1
meas tran t0 when v(ck0)=$&vmid rise=1 from=$&tsettle
compose place values 0 1 2 3 2 3 4 1
let k = 0
let worst = 0
foreach ph ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270
  let rworst = 0
  let fworst = 0
  let j = 0
  while j < 2
    let ideal = t0 + place[k]*uit + j*per
    let tfrom = ideal - 0.5*uit
    let tr = -1
    meas tran tr when v($ph)=$&vmid rise=1 from=$&tfrom
    let rerr = (tr - ideal)*1e12
    if tr < 0
      let rerr = 1000
    end
    let ideal = ideal + 2*uit
    let tfrom = ideal - 0.5*uit
    let tf = -1
    meas tran tf when v($ph)=$&vmid fall=1 from=$&tfrom
    let ferr = (tf - ideal)*1e12
    if tf < 0
      let ferr = 1000
    end
    if t0 < 0
      let rerr = 1000
      let ferr = 1000
    end
    if abs(rerr) > abs(rworst)
      let rworst = rerr
    end
    if abs(ferr) > abs(fworst)
      let fworst = ferr
    end
    let j = j + 1
  end
  echo "phase_rise_err_{$ph}_ps = $&rworst"
  echo "phase_fall_err_{$ph}_ps = $&fworst"
  if abs(rworst) > worst
    let worst = abs(rworst)
  end
  if abs(fworst) > worst
    let worst = abs(fworst)
  end
  let k = k + 1
end
echo "phase_err_max_ps = $&worst"

* Measure the energy of tx_clkbuf with tx_clkdiv over two periods from
* t0. A supply integral that fails to measure prints 1000 pJ.
let t2 = t0 + 2*per
let qclk = 1
meas tran qclk integ i(vclk) from=$&t0 to=$&t2
let eclk = -qclk*v(vddc)[0]/(8*1e-12)
if qclk >= 0
  let eclk = 1000
end
if t0 < 0
  let eclk = 1000
end
echo "energy_clkbuf_pj = $&eclk"
.endc
.end
