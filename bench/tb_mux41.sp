tx_mux41 with the words 0x0086 and 0x0F0F repeated

.include spice/tx_clkbuf.sp
.include spice/tx_clkdiv.sp
.include spice/tx_mux41.sp
.include spice/tx_predrv.sp
.include spice/tx_drv.sp

.param per=1.6666667n ui={per/4} edge=50p start=0.5n
.param width={per/2-edge}

* supplies per block
vclk vddc 0 {vdd}
vmux vddm 0 {vdd}
vss vss 0 0

* bench phases behind 100 ohm
vp0 p0 0 pulse(0 {vdd} {start} {edge} {edge} {width} {per})
vp1 p1 0 pulse(0 {vdd} {start+ui} {edge} {edge} {width} {per})
vp2 p2 0 pulse(0 {vdd} {start+2*ui} {edge} {edge} {width} {per})
vp3 p3 0 pulse(0 {vdd} {start+3*ui} {edge} {edge} {width} {per})
rp0 p0 ck0_in 100
rp1 p1 ck90_in 100
rp2 p2 ck180_in 100
rp3 p3 ck270_in 100

xbuf vddc vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv tx_clkbuf

* divider held in reset, as the lane's load on its clock
vrst rst 0 {vdd}
xdiv vddc vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* Word 0x0086, bit 0 first: q1 and q2 are high in the first of four
* periods, q3 in the second, q0 never. They switch 100 ps after the ck180
* bench edge, about where tx_ser84 switches them. With toggle=1 the word is
* 0x0F0F: every q is high in one period and low in the next.
.param toggle=0
.param tq={start+2*ui+edge/2+100p}
vq0 s0 0 pulse(0 {vdd*toggle} {tq} 40p 40p {per-40p} {2*per})
vq1 s1 0 pulse(0 {vdd} {tq} 40p 40p {per-40p} {(4-2*toggle)*per})
vq2 s2 0 pulse(0 {vdd} {tq} 40p 40p {per-40p} {(4-2*toggle)*per})
vq3 s3 0 pulse(0 {vdd} {tq+(1-toggle)*per} 40p 40p {per-40p} {(4-2*toggle)*per})
rq0 s0 q0 200
rq1 s1 q1 200
rq2 s2 q2 200
rq3 s3 q3 200
cwq0 q0 0 20f
cwq1 q1 0 20f
cwq2 q2 0 20f
cwq3 q3 0 20f

xmux vddm vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41

* 100 um routes from the block to the pre-drivers
cw_dm dm vss 20f
cw_dmb dmb vss 20f
cw_dp dp vss 20f
cw_dpb dpb vss 20f

* Load each output with both pre-drivers and their tx_drv arrays, as in
* the lane. The leg bits hold the long profile at code 48 with k = 13
* (main 34, post 14, on the pull-up and the pull-down).
vpre vddp 0 {vdd}
ven hs_en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xpredrvp vddp vss dm dmb dp dpb hs_en
+ lo hi lo lo lo hi lo hi hi hi lo lo hi lo lo lo hi lo hi hi hi lo
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p tx_predrv
xdrvp vs vss
+ gmup0p gmup1p gmup2p gmup3p gmup4p gmup5p gpup0p gpup1p gpup2p gpup3p gpup4p
+ gmdn0p gmdn1p gmdn2p gmdn3p gmdn4p gmdn5p gpdn0p gpdn1p gpdn2p gpdn3p gpdn4p outp tx_drv
xpredrvn vddp vss dmb dm dpb dp hs_en
+ lo hi lo lo lo hi lo hi hi hi lo lo hi lo lo lo hi lo hi hi hi lo
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n tx_predrv
xdrvn vs vss
+ gmup0n gmup1n gmup2n gmup3n gmup4n gmup5n gpup0n gpup1n gpup2n gpup3n gpup4n
+ gmdn0n gmdn1n gmdn2n gmdn3n gmdn4n gmdn5n gpdn0n gpdn1n gpdn2n gpdn3n gpdn4n outn tx_drv

* stand in for the regulator at code 27, pads and termination
vreg vreg 0 0.4
rreg vreg vs 1
creg vs 0 1n
cpadp outp 0 200f
cpadn outn 0 200f
rterm outp outn 100

.control
set num_threads=1
let uit = 1.6666667e-9/4
let tsettle = 10e-9

* Run 0x0086 first, then 0x0F0F. The second word toggles every window
* from one word to the next, so every edge carries a fresh bit, and its
* edges all lie in window 0, whose falling edge repeats its bit in 0x0086.
foreach word 0 1
  if $word = 1
    alterparam toggle=1
    reset
    set mp = min_pulse_toggle_
    set ep = edge_pp_toggle_
    set cr = crossings_toggle_
    set sk = skew_toggle_
    set wave = tb_mux41_toggle.txt
    let ncross = 12
    tran 4p 32n
  else
    set mp = min_pulse_
    set ep = edge_pp_
    set cr = crossings_
    set sk = skew_
    set wave = tb_mux41.txt
    let ncross = 20
    tran 4p 48n
  end
  let vmid = 0.5*v(vddm)[0]
  let shortest = 1000

  * Measure pulse widths and edge placement on every output
  * A failed meas keeps its old value, so tc is reset before each one and
  * an output with fewer than ncross crossings prints failing figures.
  foreach sig dm dmb dp dpb
    let i = 1
    let tprev = -1
    let tfirst = -1
    let minpulse = 1000
    let errmax = -1
    let errmin = 1
    let count = 0
    while i <= ncross
      let tc = -1
      meas tran tc when v($sig)=$&vmid cross=$&i from=$&tsettle
      if tc < 0
        break
      end
      if tprev > 0
        let pulse = (tc - tprev)/uit
        if pulse < minpulse
          let minpulse = pulse
        end
      else
        let tfirst = tc
      end
      let off = (tc - tfirst)/uit
      let err = off - floor(off + 0.5)
      if err > errmax
        let errmax = err
      end
      if err < errmin
        let errmin = err
      end
      let tprev = tc
      let count = count + 1
      let i = i + 1
    end
    let pp = errmax - errmin
    if count < ncross
      let minpulse = 0
      let pp = 1
    end
    if minpulse < shortest
      let shortest = minpulse
    end
    echo "{$mp}{$sig}_ui = $&minpulse"
    echo "{$ep}{$sig}_ui = $&pp"
    echo "{$cr}{$sig} = $&count"
  end
  echo "{$mp}ui = $&shortest"

  * Measure skew at the dm/dmb and dp/dpb crossings
  foreach pair m p
    let i = 1
    let skew = 0
    let count = 0
    while i <= ncross
      let ta = -1
      let tb = -1
      meas tran ta when v(d{$pair})=$&vmid cross=$&i from=$&tsettle
      meas tran tb when v(d{$pair}b)=$&vmid cross=$&i from=$&tsettle
      if ta < 0
        break
      end
      if tb < 0
        break
      end
      if abs(ta - tb) > skew
        let skew = abs(ta - tb)
      end
      let count = count + 1
      let i = i + 1
    end
    let skewps = skew*1e12
    if count < ncross
      let skewps = 1000
    end
    echo "{$sk}d{$pair}_ps = $&skewps"
  end
  wrdata $wave v(dm) v(dmb) v(dp) v(dpb) v(ck0) v(ck90) v(ck180) v(ck270) v(ckb0) v(ckb90) v(ckb180) v(ckb270) v(xmux.um) v(xmux.umb) v(xmux.up) v(xmux.upb)
  if $word = 0

  * Measure each phase's edges at the tx_mux41 pins against ck0's rising
  * edge. A phase's place is one UI after the previous phase's same edge,
  * and an edge that cannot be measured prints 1000 ps.
  let t0 = -1
  meas tran t0 when v(ck0)=$&vmid rise=1 from=$&tsettle
  compose place values 0 1 2 3 2 3 4 1
  let k = 0
  let worst = 0
  foreach ph ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270
    let ideal = t0 + place[k]*uit
    let tfrom = ideal - 0.5*uit
    let tr = -1
    meas tran tr when v($ph)=$&vmid rise=1 from=$&tfrom
    let rerr = (tr - ideal)*1e12
    if tr < 0
      let rerr = 1000
    end
    if t0 < 0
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
      let ferr = 1000
    end
    echo "phase_rise_err_{$ph}_ps = $&rerr"
    echo "phase_fall_err_{$ph}_ps = $&ferr"
    if abs(rerr) > worst
      let worst = abs(rerr)
    end
    if abs(ferr) > worst
      let worst = abs(ferr)
    end
    let k = k + 1
  end
  echo "phase_err_max_ps = $&worst"

  * Measure energy over five patterns after settling
  * A supply integral that fails to measure prints 1000 pJ, never a pass.
  let t1 = 8*1.6666667e-9 + 0.5e-9
  let t2 = t1 + 5*4*1.6666667e-9
  let qclk = 1
  let qmux = 1
  meas tran qclk integ i(vclk) from=$&t1 to=$&t2
  meas tran qmux integ i(vmux) from=$&t1 to=$&t2
  let bits = (t2 - t1)*2.4e9
  let eclk = -qclk*v(vddc)[0]/bits*1e12
  let emux = -qmux*v(vddm)[0]/bits*1e12
  if qclk >= 0
    let eclk = 1000
  end
  if qmux >= 0
    let emux = 1000
  end
  echo "energy_clkbuf_pj = $&eclk"
  echo "energy_mux41_pj = $&emux"
  end
end
.endc
.end
