* Receiver sampler

.subckt rx_samp vdd vss inp inn ck trim0 trim1 trim2 trim3 trim4 q qb

* Add route loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_ck ck vss 5f

* Invert clock for the tail and the resets
XMcn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcp ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=0.88p ad=0.68p ps=6.88u pd=4.68u

* Switch tail on while ck is high
XMt ltail ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=1.76p ad=1.36p ps=13.76u pd=9.36u

* Sense inputs, xa rises faster when inp is above inn
XMa xa inn ltail vdd sg13_lv_pmos w=8u l=0.2u ng=4 m=1 as=1.36p ad=1.36p ps=12.08u pd=9.36u
XMb xb inp ltail vdd sg13_lv_pmos w=8u l=0.2u ng=4 m=1 as=1.36p ad=1.36p ps=12.08u pd=9.36u

* Trim by a second pair on the trim voltages
XMta xa ta ltail vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb xb tb ltail vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Regenerate, la rises when inp is above inn
XMpa la lb xa vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb lb la xb vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMna la lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb lb la vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset nodes low while ck is low
XMra la ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrb lb ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrxa xa ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrxb xb ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Invert latch nodes into set and reset
XMsn setb la vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsp setb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn rstb lb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrp rstb lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold decision in NAND pair through the reset half
XMhn1 q setb hx1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn2 hx1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn3 qb rstb hx2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn4 hx2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp3 qb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp4 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffer trim bits, true to ladder a and inverted to ladder b
XMi0n tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
XRa0 td0 na0 vss rppd w=0.5u l=388u
XRa1 td1 na1 vss rppd w=0.5u l=388u
XRa2 td2 na2 vss rppd w=0.5u l=388u
XRa3 td3 na3 vss rppd w=0.5u l=388u
XRa4 td4 ta vss rppd w=0.5u l=388u
XRat na0 vss vss rppd w=0.5u l=388u
XRs01a na0 na1 vss rppd w=0.5u l=194u
XRs12a na1 na2 vss rppd w=0.5u l=194u
XRs23a na2 na3 vss rppd w=0.5u l=194u
XRs34a na3 ta vss rppd w=0.5u l=194u
XRla ta vss vss rppd w=0.5u l=194u
XCta ta vss cap_cmim w=5u l=5u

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
