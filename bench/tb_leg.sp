tx_drv 48-leg pull-up and pull-down resistance against pad voltage

.include spice/tx_drv.sp

* Supply the core and the driver rail
vdd vdd 0 {vdd}
vss vss 0 0
vs vs 0 0.4

* Hold the 32 and 16 leg main gates on through 1 kohm, every other gate off
rgon vdd gon 1k
rgoff vss goff 1k

* Pull up 48 legs into a forced pad, through the drawn driver's wiring as in tx_lane
xpu vs_drvu vss_drvu goff goff goff goff gon gon goff goff goff goff goff
+ goff goff goff goff goff goff goff goff goff goff goff pad_drvu tx_drv
rw_vsu vs vs_drvu 0.137
rw_vssu vss_drvu vss 0.137
rw_padu pad_drvu padu 0.273
vpadu padu 0 0.2

* Pull down 48 legs from a forced pad
xpd vs_drvd vss_drvd goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff goff gon gon goff goff goff goff goff pad_drvd tx_drv
rw_vsd vs vs_drvd 0.137
rw_vssd vss_drvd vss 0.137
rw_padd pad_drvd padd 0.273
vpadd padd 0 0.1

.control
set num_threads=1

* Sweep the pad at codes 27 (400 mV) and 11 (200 mV)
foreach code 27 11
  if $code = 27
    set vsv = 0.4
    set tag = ""
  else
    set vsv = 0.2
    set tag = "_c11"
  end
  alter vs dc=$vsv

  let vp = 0.5 * $vsv
  alter vpadu dc=$&vp
  let vp = 0.5 * $vsv
  alter vpadd dc=$&vp
  op
  let rhalf = (v(vs) - v(padu)) / i(vpadu)
  let rpdhalf = -v(padd) / i(vpadd)
  set rhalf = $&rhalf
  set rpdhalf = $&rpdhalf

  let vp = 0.75 * $vsv
  alter vpadu dc=$&vp
  let vp = 0.25 * $vsv
  alter vpadd dc=$&vp
  op
  let r3q = (v(vs) - v(padu)) / i(vpadu)
  let rpdq = -v(padd) / i(vpadd)

  let ratio = r3q / $rhalf
  echo "r_pu_half{$tag}_ohm = $rhalf"
  echo "r_pu_3q{$tag}_ohm = $&r3q"
  echo "r_pu_ratio{$tag} = $&ratio"
  echo "r_pd_quarter{$tag}_ohm = $&rpdq"
  echo "r_pd_half{$tag}_ohm = $rpdhalf"
end
.endc
.end
