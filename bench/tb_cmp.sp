Calibration comparator offset, decision time, kickback and current

.include spice/tx_zcal_cmp.sp

.param tclk=6.6667n
.param cm=0.1 trip=0 tog=0 en0=0 ten=20n

* Supply
Vdd vdd 0 {vdd}

* Clock at 150 MHz, high for half a period
Vclk clksrc 0 PULSE(0 {vdd} {tclk/2} 40p 40p {tclk/2-40p} {tclk})
Rclk clksrc clk 100

* Enable
Ven ensrc 0 PWL(0 {en0} {ten} {en0} {ten+40p} {vdd})
Ren ensrc en 200

* Reference input behind a divider-like 5 kohm
Vinn srcn 0 {cm}
Rinn srcn inn 5k

* Calibration input, a level or a toggle about it
* The toggle changes on falling clock edges, so odd rising edges see +tog.
Vlevel srcp togx {cm+trip}
Vtog togx 0 PULSE({-tog} {tog} {tclk} 40p 40p {tclk-40p} {2*tclk})
Rinp srcp inp 25

* Comparator under test
Xcmp vdd 0 inp inn clk en out tx_zcal_cmp

* Logic input load
XMln outl out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp outl out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cout out 0 5f

.control
set num_threads=1
option reltol=1e-4
set worst_decision = 0
set worst_offset = 0
set worst_kick = 0
set worst_idd = 0

* Keep results in variables, because each tran starts a new plot and hides earlier vectors
foreach tag 31 100 225
  let cmval = $tag/1000
  alterparam cm = $&cmval
  alterparam tog = 0
  alterparam en0 = 1.2
  alterparam ten = 1n

  * Bisect the trip point
  * Each step runs six clocks so the kickback on the 5 kohm input reaches its steady level before the last edge.
  echo "bisecting trip point at cm = $tag mV"
  set low = -4e-3
  set high = 4e-3
  repeat 11
    let mid = ($low + $high)/2
    set midval = "$&mid"
    alterparam trip = $midval
    reset
    tran 20p 41n
    let half = v(vdd)[0]/2
    meas tran outlast find v(out) at=40.5n
    if outlast > half
      set high = "$midval"
    else
      set low = "$midval"
    end
    destroy all
  end
  let trip = ($low + $high)/2
  let offset_mv = 1e3*trip
  if ($high > 3.99e-3) | ($low < -3.99e-3)
    echo "trip point outside 4 mV at cm = $tag mV"
    let offset_mv = 99
  end
  set trip = "$&trip"
  set offset = "$&offset_mv"

  * Measure current, kickback and disabled output
  echo "running enable and kickback at cm = $tag mV"
  alterparam trip = $trip
  alterparam en0 = 0
  alterparam ten = 20n
  reset
  tran 20p 100n
  let kickn = v(inn)-v(srcn)
  let kickp = v(inp)-v(srcp)
  meas tran kn_max max kickn from=60n to=99.9n
  meas tran kn_min min kickn from=60n to=99.9n
  meas tran kn_avg avg kickn from=60n to=93.33n
  meas tran kp_max max kickp from=60n to=99.9n
  meas tran kp_min min kickp from=60n to=99.9n
  meas tran idd_on avg i(Vdd) from=60n to=93.33n
  meas tran idd_off avg i(Vdd) from=1n to=14.33n
  meas tran out_off find v(out) at=19n
  let kick_inn_mv = 1e3*max(abs(kn_max), abs(kn_min))
  let kick_inn_avg_mv = 1e3*kn_avg
  let kick_inp_mv = 1e3*max(abs(kp_max), abs(kp_min))
  let idd_on_ua = -1e6*idd_on
  let idd_off_ua = -1e6*idd_off
  set kick_inn = "$&kick_inn_mv"
  set kick_avg = "$&kick_inn_avg_mv"
  set kick_inp = "$&kick_inp_mv"
  set idd_on = "$&idd_on_ua"
  set idd_off = "$&idd_off_ua"
  set out_off = "$&out_off"
  destroy all

  * Toggle 0.1 mV about the trip point
  echo "running decision at cm = $tag mV"
  alterparam tog = 0.1m
  alterparam en0 = 1.2
  alterparam ten = 1n
  reset
  tran 5p 60n
  let half = v(vdd)[0]/2
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v(clk) val=$&half td=36n rise=1 targ v(out) val=$&half td=36n rise=1
  meas tran t_fall trig v(clk) val=$&half td=42.5n rise=1 targ v(out) val=$&half td=42.5n fall=1
  let decision = max(t_rise, t_fall)*1e9
  if (t_rise < 0) | (t_fall < 0) | (t_rise > 3n) | (t_fall > 3n)
    echo "no correct decision for 0.1 mV at cm = $tag mV"
    let decision = 99
  end
  set decision = "$&decision"
  destroy all

  let worst = max($worst_decision, $decision)
  set worst_decision = "$&worst"
  let worst = max($worst_offset, abs($offset))
  set worst_offset = "$&worst"
  let worst = max($worst_kick, $kick_inn)
  set worst_kick = "$&worst"
  let worst = max($worst_idd, $idd_on)
  set worst_idd = "$&worst"
  echo "offset_mv_cm$tag = $offset"
  echo "decision_ns_cm$tag = $decision"
  echo "kick_inn_mv_cm$tag = $kick_inn"
  echo "kick_inn_avg_mv_cm$tag = $kick_avg"
  echo "kick_inp_mv_cm$tag = $kick_inp"
  echo "idd_on_ua_cm$tag = $idd_on"
  echo "idd_off_ua_cm$tag = $idd_off"
  echo "out_off_v_cm$tag = $out_off"
end
echo "decision_ns = $worst_decision"
echo "offset_abs_max_mv = $worst_offset"
echo "kick_inn_mv = $worst_kick"
echo "idd_on_ua = $worst_idd"
.endc

.end
