rx_ctle gain, peaking, output common mode and supply current at input common modes 31 and 225 mV

.include spice/rx_ctle.sp
.include spice/rx_samp.sp

.param cm=0.031 pklong=1 en0=1 ten=1n amp=33.75m

* Supply the core
vdd vdd 0 {vdd}
* Select the long setting (code 00) or the short setting (code 01, peak0 high)
vpk0 peak0 0 {(1-pklong)*vdd}
vpk1 peak1 0 0
ven en 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+40p} {vdd})

* Drive both inputs, 1010 at 2.4 Gb/s with 135 mVpp differential in the transient
vinp inp 0 dc {cm} ac 0.5 pulse({cm-amp} {cm+amp} 0 40p 40p 376.7p 833.3p)
vinn inn 0 dc {cm} ac -0.5 pulse({cm+amp} {cm-amp} 0 40p 40p 376.7p 833.3p)

xctle vdd 0 inp inn peak0 peak1 en outp outn rx_ctle

* Load with the four samplers, clock low and trim at the middle code
* The 20 fF of wire to them is inside rx_ctle. Their own supply keeps them out of the current figures.
vdds vdds 0 {vdd}
vck ck 0 0
vtrimhi trimhi 0 {vdd}
xsamp0 vdds 0 outp outn ck 0 0 0 0 trimhi q0 qb0 rx_samp
xsamp1 vdds 0 outp outn ck 0 0 0 0 trimhi q1 qb1 rx_samp
xsamp2 vdds 0 outp outn ck 0 0 0 0 trimhi q2 qb2 rx_samp
xsamp3 vdds 0 outp outn ck 0 0 0 0 trimhi q3 qb3 rx_samp

.control
set num_threads=1
option noinit
set out_cm_low = 1
set out_cm_high = 0
set gain_long_low = 99

foreach tag 31 225
  let cmval = $tag/1000
  alterparam cm = $&cmval
  alterparam en0 = 1

  * Take each setting at its DC point and over frequency
  foreach long 1 0
    if $long = 1
      set setting = long
    else
      set setting = short
    end
    alterparam pklong = $long
    reset
    op
    let out_cm = (v(outp) + v(outn)) / 2
    let idd = -i(vdd)
    let out_cm_mv = 1000 * out_cm
    let idd_ma = 1000 * idd
    let power_mw = idd_ma * v(vdd)
    let out_diff = v(outp) - v(outn)
    set cm_now = "$&out_cm"
    set diff_now = "$&out_diff"
    echo "out_cm_mv_{$setting}_cm{$tag} = $&out_cm_mv"
    echo "idd_ma_{$setting}_cm{$tag} = $&idd_ma"
    echo "power_mw_{$setting}_cm{$tag} = $&power_mw"
    if $cm_now lt $out_cm_low
      set out_cm_low = "$cm_now"
    end
    if $cm_now gt $out_cm_high
      set out_cm_high = "$cm_now"
    end

    ac dec 20 1meg 10g
    let gain = db(v(outp) - v(outn))
    let cin = imag(-i(vinp)) / (2 * pi * frequency * 0.5)
    meas ac gain_dc find gain at=1meg
    meas ac gain_12 find gain at=1.2g
    meas ac cin_12 find cin at=1.2g
    let peaking = gain_12 - gain_dc
    let cin_ff = 1e15 * cin_12
    let offset_mv = 1000 * $diff_now / 10^(gain_dc / 20)
    echo "gain_dc_db_{$setting}_cm{$tag} = $&gain_dc"
    echo "gain_db_{$setting}_cm{$tag} = $&gain_12"
    echo "peaking_db_{$setting}_cm{$tag} = $&peaking"
    echo "cin_ff_{$setting}_cm{$tag} = $&cin_ff"
    echo "offset_in_mv_{$setting}_cm{$tag} = $&offset_mv"
    if $long = 1
      set gain_now = "$&gain_12"
      if $gain_now lt $gain_long_low
        set gain_long_low = "$gain_now"
      end
    end
  end

  * Turn on into data in the long setting and take the output over the last 10 ns
  alterparam pklong = 1
  alterparam en0 = 0
  reset
  * A 10 ps step keeps the four samplers cheap, and moved no figure by more than 0.02 mV from a 2 ps step
  tran 10p 40n
  let out_cm = (v(outp) + v(outn)) / 2
  let out_diff = v(outp) - v(outn)
  meas tran cm_avg avg out_cm from=30n to=40n
  meas tran cm_max max out_cm from=30n to=40n
  meas tran cm_min min out_cm from=30n to=40n
  meas tran diff_max max out_diff from=30n to=40n
  meas tran diff_min min out_diff from=30n to=40n
  meas tran idd_avg avg i(vdd) from=30n to=40n
  let cm_error = abs(out_cm - cm_avg)
  meas tran settled when cm_error=15m cross=LAST
  let tran_cm_mv = 1000 * cm_avg
  let tran_cm_ripple_mv = 1000 * (cm_max - cm_min)
  let tran_swing_mv = 1000 * (diff_max - diff_min)
  let tran_idd_ma = -1000 * idd_avg
  let turn_on_ns = 1e9 * (settled - 1n)
  echo "tran_out_cm_mv_cm{$tag} = $&tran_cm_mv"
  echo "tran_out_cm_ripple_mv_cm{$tag} = $&tran_cm_ripple_mv"
  echo "tran_swing_mvpp_cm{$tag} = $&tran_swing_mv"
  echo "tran_idd_ma_cm{$tag} = $&tran_idd_ma"
  echo "turn_on_ns_cm{$tag} = $&turn_on_ns"
end

* Judge the worse of each group
let gain_long_db = $gain_long_low
let out_cm_min_mv = 1000 * $out_cm_low
let out_cm_max_mv = 1000 * $out_cm_high
echo "gain_long_db = $&gain_long_db"
echo "out_cm_min_mv = $&out_cm_min_mv"
echo "out_cm_max_mv = $&out_cm_max_mv"

* Turn the block off
alterparam en0 = 0
alterparam ten = 1
reset
op
let idd_off_na = -1e9 * i(vdd)
echo "idd_off_na = $&idd_off_na"
.endc
.end
