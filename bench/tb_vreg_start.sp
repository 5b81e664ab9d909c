tx_vreg start-up from off to code 11 into 100 ohm
.include spice/tx_vreg.sp
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p
ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_s en 200
vbleed bleed_s 0 0
rbleed bleed_s bleed 200
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 0
vc3 c3s 0 {vdd}
vc4 c4s 0 0
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200
xdut vdd 0 vref c0 c1 c2 c3 c4 en bleed vs tx_vreg
rload vs 0 100
.tran 1n 3u
.meas tran vs_300n find v(vs) at=300n
.meas tran vs_1u find v(vs) at=1u
.meas tran vs_2u find v(vs) at=2u
.meas tran vs_3u find v(vs) at=2.99u
.end
