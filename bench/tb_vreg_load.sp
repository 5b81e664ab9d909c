tx_vreg load step and data load at code 27

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* code 27, bleed off
ven en_s 0 {vdd}
ren en_s en 200
vbleed bleed_s 0 0
rbleed bleed_s bleed 200
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 0
vc3 c3s 0 {vdd}
vc4 c4s 0 {vdd}
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200

xdut vdd 0 vref c0 c1 c2 c3 c4 en bleed vs tx_vreg

* calibration load, 6 mA at 400 mV, on at 50 ns and off at 550 ns
vstep step_s 0 pwl(0 0 50n 0 50.1n {vdd} 550n {vdd} 550.1n 0)
rstep step_s step 50
rcal vs calmid 62
xmcal calmid step 0 0 sg13_lv_nmos w=100u l=0.13u ng=20 as=22.1p ad=22.1p ps=220u pd=220u

* driver load from 1100 ns, Vs/200 always and Vs/225 on repeated bits (k = 15)
* The repeated bits follow PRBS7 at 2.4 Gb/s, one 127-bit period repeated from 1100.05 ns.
rdrv vs drvmid 195
xmdrv drvmid drven 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.76p ad=4.76p ps=44u pd=44u
vdrven drven_s 0 pwl(0 0 1100n 0 1100.05n {vdd})
rdrven drven_s drven 100
rrep vs repmid 220
xmrep repmid rep 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.76p ad=4.76p ps=44u pd=44u
vrep rep_s 0 pwl(0 0 1100n 0 1100.0500n 0 1100.4667n 0 1100.5167n {vdd} 1102.1333n {vdd}
+ 1102.1833n 0 1102.5500n 0 1102.6000n {vdd} 1102.9667n {vdd} 1103.0167n 0 1103.3833n 0
+ 1103.4333n {vdd} 1104.6333n {vdd} 1104.6833n 0 1106.3000n 0 1106.3500n {vdd} 1107.1333n {vdd}
+ 1107.1833n 0 1107.5500n 0 1107.6000n {vdd} 1108.8000n {vdd} 1108.8500n 0 1109.2167n 0
+ 1109.2667n {vdd} 1109.6333n {vdd} 1109.6833n 0 1110.4667n 0 1110.5167n {vdd} 1111.3000n {vdd}
+ 1111.3500n 0 1112.5500n 0 1112.6000n {vdd} 1112.9667n {vdd} 1113.0167n 0 1113.3833n 0
+ 1113.4333n {vdd} 1113.8000n {vdd} 1113.8500n 0 1114.2167n 0 1114.2667n {vdd} 1115.0500n {vdd}
+ 1115.1000n 0 1117.1333n 0 1117.1833n {vdd} 1117.5500n {vdd} 1117.6000n 0 1117.9667n 0
+ 1118.0167n {vdd} 1119.6333n {vdd} 1119.6833n 0 1120.8833n 0 1120.9333n {vdd} 1122.1333n {vdd}
+ 1122.1833n 0 1122.5500n 0 1122.6000n {vdd} 1123.3833n {vdd} 1123.4333n 0 1123.8000n 0
+ 1123.8500n {vdd} 1124.6333n {vdd} 1124.6833n 0 1125.4667n 0 1125.5167n {vdd} 1125.8833n {vdd}
+ 1125.9333n 0 1126.7167n 0 1126.7667n {vdd} 1127.1333n {vdd} 1127.1833n 0 1127.5500n 0
+ 1127.6000n {vdd} 1127.9667n {vdd} 1128.0167n 0 1128.8000n 0 1128.8500n {vdd} 1129.2167n {vdd}
+ 1129.2667n 0 1130.8833n 0 1130.9333n {vdd} 1131.3000n {vdd} 1131.3500n 0 1132.1333n 0
+ 1132.1833n {vdd} 1133.3833n {vdd} 1133.4333n 0 1134.2167n 0 1134.2667n {vdd} 1134.6333n {vdd}
+ 1134.6833n 0 1135.0500n 0 1135.1000n {vdd} 1135.8833n {vdd} 1135.9333n 0 1136.3000n 0
+ 1136.3500n {vdd} 1136.7167n {vdd} 1136.7667n 0 1137.9667n 0 1138.0167n {vdd} 1138.3833n {vdd}
+ 1138.4333n 0 1139.6333n 0 1139.6833n {vdd} 1140.4667n {vdd} 1140.5167n 0 1141.3000n 0
+ 1141.3500n {vdd} 1142.1333n {vdd} 1142.1833n 0 1142.5500n 0 1142.6000n {vdd} 1142.9667n {vdd}
+ 1143.0167n 0 1143.3833n 0 1143.4333n {vdd} 1143.8000n {vdd} 1143.8500n 0 1144.2167n 0
+ 1144.2667n {vdd} 1144.6333n {vdd} 1144.6833n 0 1147.5500n 0 1147.6000n {vdd} 1150.0500n {vdd}
+ 1150.1000n 0 1150.4667n 0 1150.5167n {vdd} 1152.5500n {vdd} 1152.6000n 0 1152.9667n 0) r=1100.05n
rrep_s rep_s rep 100

.control
set num_threads=1
tran 10p 1600n 0 50p

* measure the calibration step
meas tran vs_pre find v(vs) at=49n
meas tran vs_min min v(vs) from=50n to=540n
meas tran vs_held find v(vs) at=549n
meas tran vs_max max v(vs) from=550n to=1090n
meas tran vs_rest find v(vs) at=1099n
meas tran i_cal find i(vdd) at=549n
let droop_mv = 1000*(vs_pre - vs_min)
let overshoot_mv = 1000*(vs_max - vs_rest)
let err = abs(v(vs) - vs_held)/vs_held
meas tran t_rec when err=0.02 cross=last from=50n to=540n
let recovery_ns = (t_rec - 50n)*1e9
let release = abs(v(vs) - vs_rest)/vs_rest
meas tran t_rel when release=0.01 cross=last from=550n to=1090n
let release_ns = (t_rel - 550n)*1e9
let i_cal_ma = -1000*i_cal
let vs_held_mv = 1000*vs_held
echo "droop_mv = $&droop_mv"
echo "recovery_ns = $&recovery_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "release_ns = $&release_ns"
echo "vs_held_mv = $&vs_held_mv"
echo "supply_ma_at_6ma = $&i_cal_ma"

* time spent more than 40 mV above the rest level after the release
if overshoot_mv > 40
  let high = v(vs) - vs_rest
  meas tran t_high when high=0.04 cross=last from=550n to=1090n
  let release_high_ns = (t_high - 550n)*1e9
else
  let release_high_ns = 0
end
echo "release_high_ns = $&release_high_ns"

* measure the data ripple after a high-speed settle step
* The window starts 213 ns after the data load, as the default HS_SETTLE does, and holds
* over five PRBS7 periods.
meas tran data_max max v(vs) from=1313n to=1600n
meas tran data_min min v(vs) from=1313n to=1600n
meas tran data_avg avg v(vs) from=1313n to=1600n
meas tran data_supply avg i(vdd) from=1313n to=1600n
let ripple_mv = 1000*(data_max - data_min)
let data_mean_mv = 1000*data_avg
let data_min_mv = 1000*data_min
let data_max_mv = 1000*data_max
let data_supply_ma = -1000*data_supply
echo "ripple_mv = $&ripple_mv"
echo "data_mean_mv = $&data_mean_mv"
echo "data_min_mv = $&data_min_mv"
echo "data_max_mv = $&data_max_mv"
echo "data_supply_ma = $&data_supply_ma"

* margin to the 5 % band around the code's Vs (380 to 420 mV)
let band_low = 1000*0.95*0.4
let band_high = 1000*1.05*0.4
let margin_low = data_min_mv - band_low
let margin_high = band_high - data_max_mv
let band_margin_mv = margin_low
if margin_high < margin_low
  let band_margin_mv = margin_high
end
echo "band_margin_mv = $&band_margin_mv"
.endc
.end
