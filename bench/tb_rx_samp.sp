Receiver sampler offset, trim, clock to output and energy

.include spice/rx_samp.sp

.param tck=1.6667n
.param cm=0.3 vd=0 code=16 swing=0
.param c0='code-2*floor(code/2)' c1='floor(code/2)-2*floor(code/4)' c2='floor(code/4)-2*floor(code/8)'
.param c3='floor(code/8)-2*floor(code/16)' c4='floor(code/16)-2*floor(code/32)'

* Supply
Vdd vdd 0 {vdd}

* Phase at 600 MHz, high for half a period, rising at 0.2 ns
Vck cksrc 0 PULSE(0 {vdd} 0.2n 40p 40p {tck/2-40p} {tck})
Rck cksrc ck 100

* Inputs behind 500 ohm a side, about the front end's output resistance
* With swing set, the difference flips sign at every falling ck edge, so rising edges alternate +vd and -vd.
Vcm cmx 0 {cm}
Vflip flip 0 PULSE({-swing} {swing} {tck} 40p 40p {tck-40p} {2*tck})
Bp srcp 0 V = v(cmx) + (v(flip) + {vd})/2
Bn srcn 0 V = v(cmx) - (v(flip) + {vd})/2
Rp srcp inp 500
Rn srcn inn 500

* Trim code
Vt0 trim0 0 {c0*vdd}
Vt1 trim1 0 {c1*vdd}
Vt2 trim2 0 {c2*vdd}
Vt3 trim3 0 {c3*vdd}
Vt4 trim4 0 {c4*vdd}

* Sampler under test
Xsamp vdd 0 inp inn ck trim0 trim1 trim2 trim3 trim4 q qb rx_samp

* Load each output with a retiming latch input and its route
* The latch input is a clocked inverter as in tx_mux21 (1u PMOS, 0.5u NMOS gates) and 10 fF of route.
XMlqn lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlbn lqb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlbp lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
option reltol=1e-4
set failed = 0

* Bisect the trip point of one code at 0.30 V
* One decision a run: ck rises at 0.2 ns and q is read 0.75 ns later, before ck falls.
* A run whose outputs are not apart by half the supply failed to decide.
set code_list = ( 16 0 31 )
set before = 0
set low_end = 0
set high_end = 0
foreach code $code_list
  alterparam code = $code
  alterparam cm = 0.3
  alterparam swing = 0
  echo "bisecting the trip point at code $code"
  set low = -40e-3
  set high = 40e-3
  repeat 13
    let mid = ($low + $high)/2
    set midval = "$&mid"
    alterparam vd = $midval
    reset
    tran 5p 1n
    let half = v(vdd)[0]/2
    meas tran qend find v(q) at=0.95n
    meas tran qbend find v(qb) at=0.95n
    if abs(qend - qbend) < half
      echo "no decision at code $code and $midval V"
      set failed = 1
    end
    if qend > half
      set high = "$midval"
    else
      set low = "$midval"
    end
    destroy all
  end
  let trip_mv = 1e3*($low + $high)/2
  if ($high > 39.9e-3) | ($low < -39.9e-3)
    echo "trip point outside 40 mV at code $code"
  end
  if $code = 16
    set before = "$&trip_mv"
  end
  if $code = 0
    set low_end = "$&trip_mv"
  end
  if $code = 31
    set high_end = "$&trip_mv"
  end
end

echo "offset_before_mv = $before"
echo "trip_low_end_mv = $low_end"
echo "trip_high_end_mv = $high_end"
.endc

.end
