tx_vreg settle from code 27 to code 11 with the bleed on

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* code 27 to 11 and the bleed, stepped together at 20 ns
ven en_s 0 {vdd}
ren en_s en 200
vbleed bleed_s 0 pwl(0 0 20n 0 20.05n {vdd})
rbleed bleed_s bleed 200
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 0
vc3 c3s 0 {vdd}
vc4 c4s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200

xdut vdd 0 vref c0 c1 c2 c3 c4 en bleed vs tx_vreg

.control
set num_threads=1
tran 0.5n 1.75u
let target = 0.2
meas tran vs_start find v(vs) at=19n
meas tran vs_end find v(vs) at=1.727u
let vs_final_mv = 1000*vs_end
let vs_error_pct = 100*(vs_end - target)/target
let err = abs(v(vs) - target)/target
meas tran t_in when err=0.01 cross=last
let vs_settle_ns = (t_in - 20n)*1e9
let vs_start_mv = 1000*vs_start
echo "vs_start_mv = $&vs_start_mv"
echo "vs_final_mv = $&vs_final_mv"
echo "vs_error_pct = $&vs_error_pct"
* report the settle time only when the end point is inside the band
if abs(vs_error_pct) < 1
  echo "vs_settle_ns = $&vs_settle_ns"
else
  echo "vs_settled = 0"
end
.endc
.end
