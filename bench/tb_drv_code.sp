tx_zcal_rep code search against rext at swing codes 0, 11, 27 and 31

.include spice/tx_zcal_rep.sp

* Supply the core and the driver rail
vdd vdd 0 {vdd}
vss vss 0 0
vreg vreg 0 0.4
rreg vreg vs 1

* Drive enable, select and replica codes through 1 kohm
ven enin 0 {vdd}
ren enin en 1k
vsel selin 0 0
rsel selin sel_pd 1k
vu0 u0 0 0
ru0 u0 rpu0 1k
vu1 u1 0 0
ru1 u1 rpu1 1k
vu2 u2 0 0
ru2 u2 rpu2 1k
vu3 u3 0 0
ru3 u3 rpu3 1k
vu4 u4 0 0
ru4 u4 rpu4 1k
vu5 u5 0 0
ru5 u5 rpu5 1k
vd0 d0 0 0
rd0 d0 rpd0 1k
vd1 d1 0 0
rd1 d1 rpd1 1k
vd2 d2 0 0
rd2 d2 rpd2 1k
vd3 d3 0 0
rd3 d3 rpd3 1k
vd4 d4 0 0
rd4 d4 rpd4 1k
vd5 d5 0 0
rd5 d5 rpd5 1k

* Terminate zq and load the comparator inputs
rext zq 0 {rext}
ccmp_p vcal 0 30f
ccmp_n vhalf 0 30f

xrep vdd vss vs zq rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 sel_pd en vcal vhalf tx_zcal_rep

.control
set num_threads=1
op
let vddv = v(vdd)
set vddset = $&vddv

foreach code 0 11 27 31
  let vsv = 0.0125 * ($code + 5)
  alter vreg dc=$&vsv

* Search the pull-up code bit by bit, keeping a bit while zq stays under vhalf
  alter vsel dc=0
  foreach b 0 1 2 3 4 5 0 1 2 3 4 5
    alter vd$b dc=0
    alter vu$b dc=0
  end
  set npu = 0
  foreach b 5 4 3 2 1 0
    alter vu$b dc=$vddset
    op
    if v(vcal) < v(vhalf)
      let npuv = $npu + 2^$b
      set npu = $&npuv
    else
      alter vu$b dc=0
    end
  end
  op
  let nfrac = $npu * (v(vs) - v(zq)) / v(zq)
  let ncode = $npu + 1
  echo "pu_code_c{$code} = $&ncode"
  echo "pu_frac_c{$code} = $&nfrac"

* Search the pull-down under the pull-up code just found
  alter vsel dc=$vddset
  set npd = 0
  foreach b 5 4 3 2 1 0
    alter vd$b dc=$vddset
    op
    if v(vcal) > v(vhalf)
      let npdv = $npd + 2^$b
      set npd = $&npdv
    else
      alter vd$b dc=0
    end
  end
  op
  let mfrac = $npd * v(vcal) / (v(vs) - v(vcal))
  let mcode = $npd + 1
  echo "pd_code_c{$code} = $&mcode"
  echo "pd_frac_c{$code} = $&mfrac"
end
.endc
.end
