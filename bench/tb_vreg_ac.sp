tx_vreg loop gain

.include spice/tx_vreg.sp

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.6
rrefsrc vrefs vref 1k
crefsrc vref 0 10p

* control levels behind source resistance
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

* load, open or 6 mA
* The 0.6 kohm sense resistor loads vs once fb is held, so gains below 1 MHz at no load read low.
rload vs 0 1g

* open the loop at the sense node
vinj inj 0 dc 0 ac 1
cbreak inj xdut.fb 1

.control
set num_threads=1
foreach index 1 2 3 4 5 6 7
  if $index = 1
    set case = code27_noload
    alter rload = 1e9
  end
  if $index = 2
    set case = code27_6ma
    alter rload = 66.7
  end
  if $index = 3
    set case = code0_noload
    alter rload = 1e9
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
  end
  if $index = 4
    set case = code31_6ma
    alter rload = 75
    alter vc0 dc = 1.2
    alter vc1 dc = 1.2
    alter vc2 dc = 1.2
    alter vc3 dc = 1.2
    alter vc4 dc = 1.2
  end
  if $index = 5
    set case = code31_noload
    alter rload = 1e9
  end
  if $index = 6
    set case = code0_1ma
    alter rload = 62.5
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
  end
  if $index = 7
    set case = code27_1ma
    alter rload = 400
    alter vc0 dc = 1.2
    alter vc1 dc = 1.2
    alter vc3 dc = 1.2
    alter vc4 dc = 1.2
  end
  op
  let vsop = 1000*v(vs)
  echo "vs_mv_$case = $&vsop"
  ac dec 40 1k 10g
  let t = -v(vs)/v(xdut.fb)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let fm = ugf/1e6
  let lowgain = tdb[0]
  echo "unity_gain_mhz_$case = $&fm"
  echo "phase_margin_deg_$case = $&pm"
  echo "gain_1khz_db_$case = $&lowgain"
end
.endc
.end
