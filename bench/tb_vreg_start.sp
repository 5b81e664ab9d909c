tx_vreg start-up from off with the bleed on, codes 0, 11, 27 and 31

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* enable and bleed together at 20 ns, as the settle step raises them
ven en_s 0 pwl(0 0 20n 0 20.05n {vdd})
ren en_s en 200
vbleed bleed_s 0 pwl(0 0 20n 0 20.05n {vdd})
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

* lane load during the settle step
* The driver, the replica and the divider are off, so vs only sees the drain
* and overlap capacitance of their legs (about 310 units, near 5 fF each by their drain areas).
cleg vs 0 1.5p

.control
set num_threads=1
option noinit
let worst = 0
let missed = 0

* run each code from off
foreach code 0 11 27 31
  let k = $code
  foreach b 0 1 2 3 4
    let level = 1.2*(floor(k/2^$b) - 2*floor(k/2^($b+1)))
    alter vc$b dc = $&level
  end
  echo "starting code $code"
  tran 1n 2.6u 0 2n
  let target = 0.0125*(k + 5)
  meas tran vs_end find v(vs) at=2.59u
  meas tran vs_settle find v(vs) at=1.727u
  let end_pct = 100*(vs_end - target)/target
  let settle_pct = 100*(vs_settle - target)/target
  echo "vs_end_error_pct_code$code = $&end_pct"
  echo "vs_settle_error_pct_code$code = $&settle_pct"

  * report the start time only when the end point is inside the band
  if abs(end_pct) < 1
    let err = abs(v(vs) - target)/target
    meas tran t_in when err=0.01 cross=last
    let start = (t_in - 20n)*1e9
    echo "start_ns_code$code = $&start"
    if start > worst
      let worst = start
    end
  else
    let missed = missed + 1
  end
  destroy all
end

* report the slowest code
if missed = 0
  echo "start_ns = $&worst"
else
  echo "start_missed_codes = $&missed"
end
.endc
.end
