tx_vreg output at four codes with a Vs/200 load

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* static control levels
ven en_s 0 {vdd}
ren en_s en 200
vbleed bleed_s 0 0
rbleed bleed_s bleed 200
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200

xdut vdd 0 vref c0 c1 c2 c3 c4 en bleed vs tx_vreg

* driver load of a transition bit
rload vs 0 200

.control
set num_threads=1

* sweep the codes
foreach code 0 11 27 31
  let k = $code
  let bit = 0
  foreach b 0 1 2 3 4
    let level = 1.2*(floor(k/2^$b) - 2*floor(k/2^($b+1)))
    alter vc$b dc = $&level
  end
  op
  let mv = 1000*v(vs)
  let target = 12.5*(k + 5)
  let pct = 100*(mv - target)/target
  set mvname = _mv
  set pctname = _error_pct
  echo "vs_code$code$mvname = $&mv"
  echo "vs_code$code$pctname = $&pct"
  destroy all
end

* measure quiescent and shutdown current with no load
alter rload = 1g
alter vc0 dc = 1.2
alter vc1 dc = 1.2
alter vc2 dc = 0
alter vc3 dc = 1.2
alter vc4 dc = 1.2
op
let iq = -1e6*i(vdd)
let istring = -1e6*i(vrefsrc)
echo "iq_code27_ua = $&iq"
echo "istring_ua = $&istring"
destroy all
alter ven dc = 0
op
let ioff = -1e9*i(vdd)
let ioffref = -1e9*i(vrefsrc)
echo "ioff_na = $&ioff"
echo "ioff_vref_na = $&ioffref"
.endc
.end
