tx_vreg turn-on step from no load to Vs/106 at code 31

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* code 31, bleed off, on from the DC point
ven en_s 0 {vdd}
ren en_s en 200
vbleed bleed_s 0 0
rbleed bleed_s bleed 200
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 {vdd}
vc3 c3s 0 {vdd}
vc4 c4s 0 {vdd}
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200

xdut vdd 0 vref c0 c1 c2 c3 c4 en bleed vs tx_vreg

* drain and overlap capacitance of the driver and replica legs, as in tb_vreg_start.sp
cleg vs 0 1.5p

* driver load at k = 15 with every bit repeated, on at 50 ns
* The 200 um switch adds about 3 ohm at tt, so the two together make 106 ohm.
vhs hs_s 0 pwl(0 0 50n 0 50.05n {vdd})
rhs hs_s hs 100
rdrv vs drvmid 103
xmdrv drvmid hs 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=20 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
option noinit
tran 20p 800n 0 100p

* measure the droop
let target = 0.45
meas tran vs_pre find v(vs) at=49n
meas tran vs_min min v(vs) from=50n to=300n
meas tran vs_end find v(vs) at=799n
meas tran vmid_end find v(drvmid) at=799n
let droop_mv = 1000*(vs_pre - vs_min)
let vs_pre_mv = 1000*vs_pre
let vs_loaded_mv = 1000*vs_end
let load_ma = 1000*(vs_end - vmid_end)/103
let load_ohm = vs_end/(load_ma/1000)
let end_pct = 100*(vs_end - target)/target
echo "vs_pre_mv = $&vs_pre_mv"
echo "droop_mv = $&droop_mv"
echo "vs_loaded_mv = $&vs_loaded_mv"
echo "vs_loaded_error_pct = $&end_pct"
echo "load_ma = $&load_ma"
echo "load_ohm = $&load_ohm"

* measure the time back within 1 % and staying there
if abs(end_pct) < 1
  let err = abs(v(vs) - target)/target
  meas tran t_in when err=0.01 cross=last from=50n to=799n
  let recover_ns = (t_in - 50n)*1e9
  echo "recover_ns = $&recover_ns"
else
  echo "vs_recovered = 0"
end
.endc
.end
