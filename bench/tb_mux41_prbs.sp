tx_mux41 with a PRBS7 stream
* Written by bench/mux41_stream.py from tb_mux41.sp, the deck to edit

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

* Start the bench phases as they stand just before ck0 rises (ck180_in
* and ck270_in high). With all four low, every buffered phase is high,
* every window opens at once and the DC point fails at ss, -40 C.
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

* divider held in reset, as the lane's load on its clock
vrst rst 0 {vdd}
xdiv vddc vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* Stream on q0 to q3: bit 4j + k of dm goes on q k in period j, switching
* 100 ps after the ck180 bench edge, about where tx_ser84 switches them.
* begin stream sources, written by bench/mux41_stream.py
* One PRBS7 period
vq0 s0 0 pwl(
+ 0 0 6.45833n 0 6.49833n {vdd} 8.12500n {vdd} 8.16500n 0 9.79167n 0
+ 9.83167n {vdd} 13.12500n {vdd} 13.16500n 0 16.45833n 0 16.49833n {vdd} 21.45833n {vdd}
+ 21.49833n 0 23.12500n 0 23.16500n {vdd} 24.79167n {vdd} 24.83167n 0 26.45833n 0
+ 26.49833n {vdd} 28.12500n {vdd} 28.16500n 0 31.45833n 0 31.49833n {vdd} 39.79167n {vdd}
+ 39.83167n 0 41.45833n 0 41.49833n {vdd} 43.12500n {vdd} 43.16500n 0 49.79167n 0
+ 49.83167n {vdd} 54.79167n {vdd} 54.83167n 0 59.79167n 0 59.83167n {vdd} 61.45833n {vdd}
+ 61.49833n 0 64.79167n 0 64.83167n {vdd} 66.45833n {vdd} 66.49833n 0
+ )
vq1 s1 0 pwl(
+ 0 0 6.45833n 0 6.49833n {vdd} 8.12500n {vdd} 8.16500n 0 11.45833n 0
+ 11.49833n {vdd} 13.12500n {vdd} 13.16500n 0 16.45833n 0 16.49833n {vdd} 19.79167n {vdd}
+ 19.83167n 0 21.45833n 0 21.49833n {vdd} 24.79167n {vdd} 24.83167n 0 26.45833n 0
+ 26.49833n {vdd} 28.12500n {vdd} 28.16500n 0 29.79167n 0 29.83167n {vdd} 33.12500n {vdd}
+ 33.16500n 0 34.79167n 0 34.83167n {vdd} 41.45833n {vdd} 41.49833n 0 43.12500n 0
+ 43.16500n {vdd} 46.45833n {vdd} 46.49833n 0 51.45833n 0 51.49833n {vdd} 54.79167n {vdd}
+ 54.83167n 0 56.45833n 0 56.49833n {vdd} 58.12500n {vdd} 58.16500n 0 61.45833n 0
+ 61.49833n {vdd} 63.12500n {vdd} 63.16500n 0 64.79167n 0 64.83167n {vdd}
+ )
vq2 s2 0 pwl(
+ 0 0 3.12500n 0 3.16500n {vdd} 4.79167n {vdd} 4.83167n 0 8.12500n 0
+ 8.16500n {vdd} 9.79167n {vdd} 9.83167n 0 11.45833n 0 11.49833n {vdd} 16.45833n {vdd}
+ 16.49833n 0 18.12500n 0 18.16500n {vdd} 23.12500n {vdd} 23.16500n 0 26.45833n 0
+ 26.49833n {vdd} 29.79167n {vdd} 29.83167n 0 33.12500n 0 33.16500n {vdd} 34.79167n {vdd}
+ 34.83167n 0 36.45833n 0 36.49833n {vdd} 38.12500n {vdd} 38.16500n 0 39.79167n 0
+ 39.83167n {vdd} 41.45833n {vdd} 41.49833n 0 43.12500n 0 43.16500n {vdd} 54.79167n {vdd}
+ 54.83167n 0 64.79167n 0 64.83167n {vdd} 66.45833n {vdd} 66.49833n 0
+ )
vq3 s3 0 pwl(
+ 0 0 11.45833n 0 11.49833n {vdd} 13.12500n {vdd} 13.16500n 0 21.45833n 0
+ 21.49833n {vdd} 24.79167n {vdd} 24.83167n 0 31.45833n 0 31.49833n {vdd} 33.12500n {vdd}
+ 33.16500n 0 34.79167n 0 34.83167n {vdd} 36.45833n {vdd} 36.49833n 0 41.45833n 0
+ 41.49833n {vdd} 48.12500n {vdd} 48.16500n 0 51.45833n 0 51.49833n {vdd} 53.12500n {vdd}
+ 53.16500n 0 58.12500n 0 58.16500n {vdd} 59.79167n {vdd} 59.83167n 0 61.45833n 0
+ 61.49833n {vdd} 64.79167n {vdd} 64.83167n 0
+ )
* end stream sources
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

* begin stream windows, written by bench/mux41_stream.py
let tstop = 67.3667e-9
compose win_from values 10.5000e-9 0
compose win_ui values 127 0
compose win_cross values 64 0
compose win_word values 0 0
set sections = ( prbs )
* end stream windows

* Run the sections in one transient, so they share one settling
* Limit the step to 10 ps rather than to the 4 ps print step, which held the
* run to 250 time points per ns. With the words at tt this took a third off
* the CPU and moved no figure by more than 0.15 ps.
tran 4p $&tstop 0 10p
let vmid = 0.5*v(vddm)[0]

* Measure each section from ck0's first rising edge after its start
* The window starts 0.75 UI after that edge, away from every output
* crossing, and holds a whole number of the section's pattern periods, so
* every output must cross exactly win_cross times in it. A failed meas
* keeps its old value, so every time is reset before it is measured.
let section = 0
foreach name $sections
  let tfrom = win_from[section]
  let tref = -1
  meas tran tref when v(ck0)=$&vmid rise=1 from=$&tfrom
  let tstart = tref + 0.75*uit
  let tend = tstart + win_ui[section]*uit
  let expected = win_cross[section]
  let limit = expected + 1
  let shortest = 1000

  * Measure pulse widths and edge placement on every output
  foreach sig dm dmb dp dpb
    let i = 1
    let tprev = -1
    let tfirst = -1
    let minpulse = 1000
    let errmax = -1
    let errmin = 1
    let count = 0
    while i <= limit
      let tc = -1
      meas tran tc when v($sig)=$&vmid cross=$&i from=$&tstart
      if tc < 0
        break
      end
      if tc > tend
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
    if count <> expected
      let minpulse = 0
      let pp = 1
    end
    if tref < 0
      let minpulse = 0
      let pp = 1
    end
    if minpulse < shortest
      let shortest = minpulse
    end
    if win_word[section] = 1
      echo "min_pulse_{$sig}_ui = $&minpulse"
    else
      echo "min_pulse_{$name}_{$sig}_ui = $&minpulse"
    end
    set vector = pp_{$name}_{$sig}
    let $vector = pp
    echo "edge_pp_{$name}_{$sig}_ui = $&pp"
    echo "crossings_{$name}_{$sig} = $&count"
  end
  if win_word[section] = 1
    echo "min_pulse_ui = $&shortest"
  else
    echo "min_pulse_{$name}_ui = $&shortest"
  end

  * Pair every crossing with the nearest crossing of its complement
  * Each crossing takes the first complement crossing after a point half
  * a UI before it, both ways, and a partner more than half a UI away
  * makes the skew fail.
  foreach pair m p
    let skew = 0
    let paired = 0
    foreach way 0 1
      if $way = 0
        set one = d{$pair}
        set other = d{$pair}b
      else
        set one = d{$pair}b
        set other = d{$pair}
      end
      let i = 1
      while i <= expected
        let ta = -1
        let tb = -1
        meas tran ta when v($one)=$&vmid cross=$&i from=$&tstart
        if ta < 0
          break
        end
        let tnear = ta - 0.5*uit
        meas tran tb when v($other)=$&vmid cross=1 from=$&tnear
        if tb < 0
          break
        end
        if abs(tb - ta) > 0.5*uit
          break
        end
        if abs(tb - ta) > skew
          let skew = abs(tb - ta)
        end
        let paired = paired + 1
        let i = i + 1
      end
    end
    let skewps = skew*1e12
    if paired <> 2*expected
      let skewps = 1000
    end
    set vector = skew_{$name}_{$pair}
    let $vector = skewps
    echo "skew_{$name}_d{$pair}_ps = $&skewps"
  end

  * Measure energy over the window's whole pattern periods
  * A supply integral that fails to measure prints 1000 pJ, never a pass.
  let qclk = 1
  let qmux = 1
  meas tran qclk integ i(vclk) from=$&tstart to=$&tend
  meas tran qmux integ i(vmux) from=$&tstart to=$&tend
  let bits = win_ui[section]
  let eclk = -qclk*v(vddc)[0]/bits*1e12
  let emux = -qmux*v(vddm)[0]/bits*1e12
  if qclk >= 0
    let eclk = 1000
  end
  if qmux >= 0
    let emux = 1000
  end
  if tref < 0
    let eclk = 1000
    let emux = 1000
  end
  set vector = eclk_{$name}
  let $vector = eclk
  set vector = emux_{$name}
  let $vector = emux
  echo "energy_{$name}_clkbuf_pj = $&eclk"
  echo "energy_{$name}_mux41_pj = $&emux"
  let section = section + 1
end

* begin worst figures, written by bench/mux41_stream.py
* One section, whose own figures are the worst
* end worst figures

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

wrdata tb_mux41.txt v(dm) v(dmb) v(dp) v(dpb) v(ck0) v(ck90) v(ck180) v(ck270) v(ckb0) v(ckb90) v(ckb180) v(ckb270) v(xmux.um) v(xmux.umb) v(xmux.up) v(xmux.upb) v(q0) v(q1) v(q2) v(q3)
.endc
.end
