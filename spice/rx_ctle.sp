* Receiver front end

.subckt rx_ctle vdd vss inp inn peak0 peak1 en outp outn

* Add route loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 20f
cw_outn outn vss 20f

* Invert enable and peaking bits
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp0bn pk0b peak0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp0bp pk0b peak0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1bn pk1b peak1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1bp pk1b peak1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Set bias reference, about 37 uA at tt
XMbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two mirror units
XRb pbias nbias vss rppd w=1u l=61u ; 16 kohm over the diode's Vsg
XMbs nbias en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbo pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Mirror one tail a side, about 500 uA each at tt
XMta sp pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 27 units, l=0.5u for output resistance
XMtb sn pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Amplify
* Each well is tied to its source, so the pair's Vsg stays low. The tails then keep
* 0.27 V at 225 mV input common mode, ss and -40 C, where they need 0.18 V.
* Each input carries about 110 fF at 1.2 GHz with the pair's Miller part.
XM1 outn inp sp sp sg13_lv_pmos w=48u l=0.13u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; minimum length for gm per fF, 4.8 mS at tt
XM2 outp inn sn sn sg13_lv_pmos w=48u l=0.13u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* Load
XRlp outp vss vss rppd w=2u l=12u ; 1.6 kohm, larger than the tail alone allows because the sinks take the rest
XRln outn vss vss rppd w=2u l=12u

* Degenerate, long setting with both switches open
XRs sp sn vss rppd w=2u l=7.4u ; 1 kohm, DC gain about 4 dB under the short setting
XCs sp sn cap_cmim w=41u l=41u ; 2.5 pF, zero near 64 MHz and pole near 0.2 GHz

* Narrow degeneration on peak0 and peak1
* The sources sit at 0.6 to 0.9 V, where a 40u PMOS switch with its well on vdd
* measured 710 ohm at 0.65 V, ss and -40 C (320 ohm with its well on its source).
* Each PMOS switch is therefore split in two, one half with its well on each side,
* and the NMOS helps at the low end. The peak0 branch puts the switch in series
* with 590 ohm of rppd, so the rppd rather than the switch sets most of the short setting.
XRd0a sp d0a vss rppd w=2u l=2u ; 295 ohm
XRd0b sn d0b vss rppd w=2u l=2u
XMd0pa d0a pk0b d0b d0a sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.30p ad=3.80p ps=32.12u pd=21.52u
XMd0pb d0b pk0b d0a d0b sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.30p ad=3.80p ps=32.12u pd=21.52u
XMd0n d0a peak0 d0b vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.40p ad=1.90p ps=21.36u pd=10.76u
XMd1pa sp pk1b sn sp sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.30p ad=3.80p ps=32.12u pd=21.52u
XMd1pb sn pk1b sp sn sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.30p ad=3.80p ps=32.12u pd=21.52u
XMd1n sp peak1 sn vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.40p ad=1.90p ps=21.36u pd=10.76u

* Sense output common mode
XRcma outp vcm vss rppd w=0.5u l=38.5u ; 20 kohm, costs about 0.4 dB of DC gain
XRcmb outn vcm vss rppd w=0.5u l=38.5u

* Divide supply to the common-mode target
XRrt vdd vtgt vss rppd w=0.5u l=116u ; 60 kohm over 20 kohm, vdd/4 is 0.30 V at tt
XRrb vtgt rtb vss rppd w=0.5u l=38.5u
XMrs rtb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 330 ohm, moves the target by about 1 mV

* Compare with the target
XMtc ctail pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 37 uA
XMc1 cd vcm ctail ctail sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.6 mV threshold sigma, small beside the window's 100 mV of margin
XMc2 vfb vtgt ctail ctail sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc3 cd cd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4 vfb cd vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; l=1u for the loop gain
XCc vfb vss cap_cmim w=10u l=10u ; 150 fF beside the sink gates
XMco vfb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Sink the load current above the target
XMsp outp vfb vss vss sg13_lv_nmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; about 300 uA at tt, 19 um2 each to halve their share of the input offset
XMsn outn vfb vss vss sg13_lv_nmos w=32u l=0.6u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u

.ends rx_ctle
