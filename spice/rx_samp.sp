* Receiver sampler

.subckt rx_samp vdd vss inp inn ck trim0 trim1 trim2 trim3 trim4 q qb

* Add route loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_ck ck vss 5f

* Invert clock for the tail and the resets
XMcn ckb ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=1.76p ad=1.36p ps=13.76u pd=9.36u ; sized with XMcp for equal edges into the tail and the resets
XMcp ckb ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=3.04p ad=2.72p ps=24.16u pd=21.44u ; the tail turns on about 25 ps after ck at ss_hot

* Bias the preamplifier tail from a diode and a resistor
XMbd pbias pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRb pbias vss vss rppd w=0.5u l=48u
XMpt ptail pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight diode units, about 120 uA at tt

* Amplify the input ahead of the latch, pa falls when inp is above inn
* The wells are tied to ptail for drain headroom at 0.40 V common mode, as in the calibration comparator.
XMia pa inp ptail ptail sg13_lv_pmos w=8u l=0.2u ng=2 m=1 as=1.52p ad=1.36p ps=12.08u pd=10.72u ; narrow, because four samplers hang on each rx_ctle output; L above minimum for the 2 nm L mismatch
XMib pb inn ptail ptail sg13_lv_pmos w=8u l=0.2u ng=2 m=1 as=1.52p ad=1.36p ps=12.08u pd=10.72u
XRpa pa vss vss rppd w=1u l=22u ; about 0.25 V common mode into the latch pair, where its PMOS pair is fast, and a gain of about 2
XRpb pb vss vss rppd w=1u l=22u

* Switch tail on while ck is high
XMt ltail ckb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 m=1 as=5.28p ad=4.08p ps=41.28u pd=28.08u

* Sense the preamplifier, xa rises faster when inp is above inn
XMa xa pa ltail vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=3.04p ad=2.72p ps=24.16u pd=21.44u ; the preamplifier divides this pair's offset, so it is sized for speed
XMb xb pb ltail vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=3.04p ad=2.72p ps=24.16u pd=21.44u

* Trim by a second pair on the trim voltages
XMta xa ta ltail vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; about 1.4 mV a code at the input, wide enough to take out the front end offset as well
XMtb xb tb ltail vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Regenerate, la rises when inp is above inn
XMpa la lb xa vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; minimum L for regeneration speed
XMpb lb la xb vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMna la lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; engages late at ss_hot, a wider pair only loaded la and lb
XMnb lb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset latch nodes low and equalize xa and xb while ck is low
XMra la ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrb lb ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMeq xa ckb xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xa and xb start near the PMOS threshold instead of ground, which saves about 30 ps at ss_hot

* Invert latch nodes into set and reset
XMsn setb la vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; switches below mid-supply, so setb falls while la is still rising
XMsp setb la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrn rstb lb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMrp rstb lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Drive outputs straight from the latch nodes, q up through setb and down through lb
XMqp q setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the retiming latch input and 10 fF of route in about 80 ps
XMqn q lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls q down straight from lb, one stage
XMbp qb rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn qb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Keep outputs through the reset half
XMkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, so the drivers overturn it without a fight
XMkqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkbn qb q vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Buffer trim bits, true to ladder a and inverted to ladder b
XMi0n tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum drive into 200 kohm
XMi0p tb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd0n td0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd0p td0 tb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi1n tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p tb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1n td1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1p td1 tb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n tb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p tb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2n td2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2p td2 tb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi3n tb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3p tb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd3n td3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3p td3 tb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi4n tb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4p tb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd4n td4 tb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4p td4 tb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Convert the code in ladder a, ta = vdd x code / 64
XRa0 td0 na0 vss rppd w=0.5u l=388u ; 2R of 200 kohm, both ladders draw about 20 uA at tt
XRa1 td1 na1 vss rppd w=0.5u l=388u
XRa2 td2 na2 vss rppd w=0.5u l=388u
XRa3 td3 na3 vss rppd w=0.5u l=388u
XRa4 td4 ta vss rppd w=0.5u l=388u
XRat na0 vss vss rppd w=0.5u l=388u
XRs01a na0 na1 vss rppd w=0.5u l=194u ; R of 100 kohm
XRs12a na1 na2 vss rppd w=0.5u l=194u
XRs23a na2 na3 vss rppd w=0.5u l=194u
XRs34a na3 ta vss rppd w=0.5u l=194u
XRla ta vss vss rppd w=0.5u l=194u ; R to vss halves the ladder output to 0 to 0.6 V, about the preamplifier output
XCta ta vss cap_cmim w=5u l=5u ; 37 fF holds ta against the kick through XMta

* Convert the inverted code in ladder b, tb = vdd x (31 - code) / 64
XRb0 tb0 nb0 vss rppd w=0.5u l=388u
XRb1 tb1 nb1 vss rppd w=0.5u l=388u
XRb2 tb2 nb2 vss rppd w=0.5u l=388u
XRb3 tb3 nb3 vss rppd w=0.5u l=388u
XRb4 tb4 tb vss rppd w=0.5u l=388u
XRbt nb0 vss vss rppd w=0.5u l=388u
XRs01b nb0 nb1 vss rppd w=0.5u l=194u
XRs12b nb1 nb2 vss rppd w=0.5u l=194u
XRs23b nb2 nb3 vss rppd w=0.5u l=194u
XRs34b nb3 tb vss rppd w=0.5u l=194u
XRlb tb vss vss rppd w=0.5u l=194u
XCtb tb vss cap_cmim w=5u l=5u

.ends rx_samp
