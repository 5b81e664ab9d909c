tx_mux41 with word 0x0086 repeated

.include spice/tx_clkbuf.sp
.include spice/tx_clkdiv.sp
.include spice/tx_mux41.sp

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

xbuf vddc vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 tx_clkbuf

* divider held in reset, as the lane's load on ck90
vrst rst 0 {vdd}
xdiv vddc vss ck90 rst ck300 ck300b sclk wclk tx_clkdiv

* Word 0x0086, bit 0 first: q1 and q2 are high in the first of four
* periods, q3 in the second, q0 never. They switch 100 ps after the ck180
* bench edge, about where tx_ser84 switches them.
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

* two pre-driver inputs each until tx_predrv exists
cldm dm 0 40f
cldmb dmb 0 40f
cldp dp 0 40f
cldpb dpb 0 40f

.control
set num_threads=1
tran 4p 50n
let vmid = 0.5*v(vddm)[0]
let uit = 1.6666667e-9/4
let tsettle = 10e-9
let ncross = 20

* measure pulse widths and edge placement on every output
foreach sig dm dmb dp dpb
  let i = 1
  let tprev = -1
  let tfirst = -1
  let minpulse = 1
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
  echo "min_pulse_{$sig}_ui = $&minpulse"
  let pp = errmax - errmin
  echo "edge_pp_{$sig}_ui = $&pp"
  echo "crossings_{$sig} = $&count"
end

* skew at the dm/dmb and dp/dpb crossings
foreach pair m p
  let i = 1
  let skew = 0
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
    let i = i + 1
  end
  let skewps = skew*1e12
  echo "skew_d{$pair}_ps = $&skewps"
end

* energy over five patterns after settling
let t1 = 8*1.6666667e-9 + 0.5e-9
let t2 = t1 + 5*4*1.6666667e-9
meas tran qclk integ i(vclk) from=$&t1 to=$&t2
meas tran qmux integ i(vmux) from=$&t1 to=$&t2
let bits = (t2 - t1)*2.4e9
let eclk = -qclk*v(vddc)[0]/bits*1e12
let emux = -qmux*v(vddm)[0]/bits*1e12
echo "energy_clkbuf_pj = $&eclk"
echo "energy_mux41_pj = $&emux"
wrdata tb_mux41.txt v(dm) v(dmb) v(dp) v(dpb) v(ck0) v(ck90) v(ck180) v(ck270) v(ckb0) v(ckb90) v(ckb180) v(ckb270) v(xmux.sm) v(xmux.smb)
.endc
.end
