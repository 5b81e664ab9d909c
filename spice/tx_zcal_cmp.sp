* Calibration comparator

.subckt tx_zcal_cmp vdd vss inp inn clk en out

* Add route loads
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_clk clk vss 20f
cw_out out vss 20f

* Hold inputs against kickback
* Both inputs carry about 1 pF, because the latch kick reaches the gates through the pair's Cgd. Without it, vhalf
* behind a few kohm kept one decision's kick into the next strobe and the unequal source impedances shifted the trip.
XCinp inp vss cap_cmim w=26u l=26u
XCinn inn vss cap_cmim w=26u l=26u

* Invert enable
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate clock with enable, low while evaluating
* One NAND drives the latch directly, because two buffer stages cost 0.1 ns of the decision time at ss_hot.
XMgn1 clkb clk ckgx vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgn2 ckgx en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgp1 clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgp2 clkb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Set bias reference, about 20 uA at tt
XMbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRb pbias nbias vss rppd w=0.5u l=62u ; 32 kohm over the diode's Vsg
XMbs nbias en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbo pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Mirror first stage tail, 80 uA
XMt1 tail1 pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four diode units

* Sense inputs
* The wells are tied to the tail so the pair keeps its drain headroom at 31 mV common mode.
XM1 prea inp tail1 tail1 sg13_lv_pmos w=96u l=1u ng=16 m=1 as=20.04p ad=18.24p ps=114.7u pd=102.1u ; 96 um2 for 0.32 mV pair sigma, short L for gm
XM2 preb inn tail1 tail1 sg13_lv_pmos w=96u l=1u ng=16 m=1 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* Load first stage
XRla prea vss vss rppd w=2u l=62u ; 8 kohm, wide for 0.15 mV of offset, 0.27 V output keeps XM1 saturated at 31 mV
XRlb preb vss vss rppd w=2u l=62u
cw_prea prea vss 4f
cw_preb preb vss 4f

* Mirror second stage tail, 40 uA
XMt2 tail2 pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two diode units

* Amplify again
* The second stage isolates the first from the latch, whose kick through one stage alone set the decision.
XM3 dp prea tail2 tail2 sg13_lv_pmos w=32u l=0.5u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 16 um2, its offset divided by stage one
XM4 dn preb tail2 tail2 sg13_lv_pmos w=32u l=0.5u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Load second stage
XRda dp vss vss rppd w=1u l=80u ; 20 kohm, about 0.34 V into the latch
XRdb dn vss vss rppd w=1u l=80u
cw_dp dp vss 4f
cw_dn dn vss 4f

* Regenerate on the rising clock, la rises when dn is lower
XMlt ltail clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; regenerates in 0.5 ns at ss_hot
XMla xa dn ltail vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; short for speed, offset divided by about 23
XMlb xb dp ltail vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMpa la lb xa vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpb lb la xb vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMna la lb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnb lb la vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Reset latch nodes low
XMra la clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrb lb clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxa xa clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxb xb clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Set from la
* The spare NOR input is tied low so la carries the same load as lb.
XMsn1 setb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn2 setb vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp1 setx vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsp2 setb la setx vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset from lb, forced while disabled
XMqn1 rstb lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn2 rstb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqp1 rstx enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqp2 rstb lb rstx vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hold decision in NAND pair
XMhn1 q setb hx1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhn2 hx1 qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhp1 q setb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhp2 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhn3 qb rstb hx2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhn4 hx2 q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhp3 qb rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMhp4 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Drive output
XMon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends tx_zcal_cmp
