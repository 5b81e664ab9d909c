tx_clkbuf, tx_clkdiv, tx_ser84 and tx_mux41, ser8 launched {launch} after sclk

.include spice/tx_clkbuf.sp
.include spice/tx_clkdiv.sp
.include spice/tx_mux21.sp
.include spice/tx_ser84.sp
.include spice/tx_mux41.sp

.param per=1.6666667n ui={per/4} edge=50p start=0.5n
.param width={per/2-edge}

* ser8 launch after sclk: 0.3n typical, 0.2n and 1.2n for the ends of the window
.param launch=0.3n

* supplies per block group
vclk vddc 0 {vdd}
vser vdds 0 {vdd}
vmux vddm 0 {vdd}
vss vss 0 0

* bench phases behind 100 ohm, ck180 and ck270 high at the start as
* just before ck0 rises, so that the phases start in quadrature
vp0 p0 0 pulse(0 {vdd} {start} {edge} {edge} {width} {per})
vp1 p1 0 pulse(0 {vdd} {start+ui} {edge} {edge} {width} {per})
vp2 p2 0 pulse({vdd} 0 {start} {edge} {edge} {width} {per})
vp3 p3 0 pulse({vdd} 0 {start+ui} {edge} {edge} {width} {per})
rp0 p0 ck0_in 100
rp1 p1 ck90_in 100
rp2 p2 ck180_in 100
rp3 p3 ck270_in 100

xbuf vddc vss ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 ckdiv tx_clkbuf

* 100 um routes from tx_clkbuf to tx_mux41
cw_ck0 ck0 vss 20f
cw_ck90 ck90 vss 20f
cw_ck180 ck180 vss 20f
cw_ck270 ck270 vss 20f
cw_ckb0 ckb0 vss 20f
cw_ckb90 ckb90 vss 20f
cw_ckb180 ckb180 vss 20f
cw_ckb270 ckb270 vss 20f

* reset falls between two ck90 edges
vrst r0 0 pwl(0 {vdd} 4.9n {vdd} 4.95n 0)
rrst r0 rst 200
xdiv vddc vss ckdiv rst ck300 ck300b sclk wclk tx_clkdiv

* PRBS7 words, 22 of them, timed from the sclk edges of a tt run, less the launch that td adds back
vd0 e0 0 pwl(0.0000n 0 17.2800n 0 17.3200n {vdd} 20.6133n {vdd} 20.6533n 0 23.9467n 0 23.9867n {vdd} 27.2800n {vdd} 27.3200n 0 37.2800n 0 37.3200n {vdd} 50.6133n {vdd} 50.6533n 0 57.2800n 0 57.3200n {vdd} 60.6133n {vdd} 60.6533n 0 70.6133n 0 70.6533n {vdd} 73.9467n {vdd} 73.9867n 0 77.2800n 0 77.3200n {vdd}) td={launch}
rd0 e0 d0 200
vd1 e1 0 pwl(0.0000n 0 17.2800n 0 17.3200n {vdd} 20.6133n {vdd} 20.6533n 0 23.9467n 0 23.9867n {vdd} 30.6133n {vdd} 30.6533n 0 37.2800n 0 37.3200n {vdd} 47.2800n {vdd} 47.3200n 0 50.6133n 0 50.6533n {vdd} 53.9467n {vdd} 53.9867n 0 57.2800n 0 57.3200n {vdd} 60.6133n {vdd} 60.6533n 0 67.2800n 0 67.3200n {vdd}) td={launch}
rd1 e1 d1 200
vd2 e2 0 pwl(0.0000n 0 13.9467n 0 13.9867n {vdd} 30.6133n {vdd} 30.6533n 0 33.9467n 0 33.9867n {vdd} 37.2800n {vdd} 37.3200n 0 50.6133n 0 50.6533n {vdd} 60.6133n {vdd} 60.6533n 0 70.6133n 0 70.6533n {vdd} 73.9467n {vdd} 73.9867n 0) td={launch}
rd2 e2 d2 200
vd3 e3 0 pwl(0.0000n 0 17.2800n 0 17.3200n {vdd} 20.6133n {vdd} 20.6533n 0 27.2800n 0 27.3200n {vdd} 30.6133n {vdd} 30.6533n 0 37.2800n 0 37.3200n {vdd} 43.9467n {vdd} 43.9867n 0 47.2800n 0 47.3200n {vdd} 53.9467n {vdd} 53.9867n 0 57.2800n 0 57.3200n {vdd} 60.6133n {vdd} 60.6533n 0 63.9467n 0 63.9867n {vdd} 70.6133n {vdd} 70.6533n 0 73.9467n 0 73.9867n {vdd}) td={launch}
rd3 e3 d3 200
vd4 e4 0 pwl(0.0000n 0 10.6133n 0 10.6533n {vdd} 17.2800n {vdd} 17.3200n 0 20.6133n 0 20.6533n {vdd} 33.9467n {vdd} 33.9867n 0 37.2800n 0 37.3200n {vdd} 43.9467n {vdd} 43.9867n 0 53.9467n 0 53.9867n {vdd} 60.6133n {vdd} 60.6533n 0 63.9467n 0 63.9867n {vdd} 67.2800n {vdd} 67.3200n 0 73.9467n 0 73.9867n {vdd} 77.2800n {vdd} 77.3200n 0) td={launch}
rd4 e4 d4 200
vd5 e5 0 pwl(0.0000n 0 10.6133n 0 10.6533n {vdd} 13.9467n {vdd} 13.9867n 0 20.6133n 0 20.6533n {vdd} 23.9467n {vdd} 23.9867n 0 27.2800n 0 27.3200n {vdd} 37.2800n {vdd} 37.3200n 0 40.6133n 0 40.6533n {vdd} 50.6133n {vdd} 50.6533n 0 57.2800n 0 57.3200n {vdd} 63.9467n {vdd} 63.9867n 0 70.6133n 0 70.6533n {vdd} 73.9467n {vdd} 73.9867n 0 77.2800n 0 77.3200n {vdd}) td={launch}
rd5 e5 d5 200
vd6 e6 0 pwl(0.0000n 0 7.2800n 0 7.3200n {vdd} 10.6133n {vdd} 10.6533n 0 17.2800n 0 17.3200n {vdd} 20.6133n {vdd} 20.6533n 0 23.9467n 0 23.9867n {vdd} 27.2800n {vdd} 27.3200n 0 30.6133n 0 30.6533n {vdd} 33.9467n {vdd} 33.9867n 0 37.2800n 0 37.3200n {vdd} 60.6133n {vdd} 60.6533n 0) td={launch}
rd6 e6 d6 200
vd7 e7 0 pwl(0.0000n 0 27.2800n 0 27.3200n {vdd} 30.6133n {vdd} 30.6533n 0 47.2800n 0 47.3200n {vdd} 53.9467n {vdd} 53.9867n 0 67.2800n 0 67.3200n {vdd} 70.6133n {vdd} 70.6533n 0 73.9467n 0 73.9867n {vdd} 77.2800n {vdd} 77.3200n 0) td={launch}
rd7 e7 d7 200

xser vdds vss d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b q0 q1 q2 q3 tx_ser84
xmux vddm vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41

* two pre-driver inputs (40 fF) and the 100 um route (20 fF) on each output
cldm dm 0 60f
cldmb dmb 0 60f
cldp dp 0 60f
cldpb dpb 0 60f

* logic clock pins
clsclk sclk 0 5f
clwclk wclk 0 5f

.control
set num_threads=1
tran 4p 90.6n

* energy over sixteen words after the pipeline fills
let t1 = 1.730000e-08
let t2 = t1 + 16*3.333333e-09
meas tran qclk integ i(vclk) from=$&t1 to=$&t2
meas tran qser integ i(vser) from=$&t1 to=$&t2
meas tran qmux integ i(vmux) from=$&t1 to=$&t2
let bits = 16*16
let eclk = -qclk*v(vddc)[0]/bits*1e12
let eser = -qser*v(vdds)[0]/bits*1e12
let emux = -qmux*v(vddm)[0]/bits*1e12
echo "energy_clk_pj = $&eclk"
echo "energy_ser84_pj = $&eser"
echo "energy_mux41_pj = $&emux"

* Measure the divider's delays from the ck90 pin: ck300 rises on a ck90
* rising edge, sclk on a falling one. A delay that cannot be measured
* prints 1000 ps.
let vmid = 0.5*v(vddc)[0]
let per = 1.6666667e-9
let t300 = -1
let tsclk = -1
meas tran t300 when v(ck300)=$&vmid rise=1 from=20e-9
meas tran tsclk when v(sclk)=$&vmid rise=1 from=20e-9
let tfrom = t300 - per
let t90r = -1
meas tran t90r when v(ck90)=$&vmid rise=1 from=$&tfrom
let tfrom = tsclk - per
let t90f = -1
meas tran t90f when v(ck90)=$&vmid fall=1 from=$&tfrom
let d300 = (t300 - t90r)*1e12
let dsclk = (tsclk - t90f)*1e12
if t300 < 0
  let d300 = 1000
end
if t90r < 0
  let d300 = 1000
end
if tsclk < 0
  let dsclk = 1000
end
if t90f < 0
  let dsclk = 1000
end
echo "ck300_after_ck90_ps = $&d300"
echo "sclk_after_ck90_ps = $&dsclk"

* waveforms for the bit check
wrdata tb_ser.txt v(dm) v(dmb) v(dp) v(dpb) v(q0) v(q1) v(q2) v(q3) v(ck0) v(ck90) v(ck180) v(ck270) v(ck300) v(sclk) v(wclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
