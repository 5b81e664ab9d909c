* tx_mux41

.subckt tx_mux41 vdd vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb

* retime q0 q1 on ck270, q2 q3 on ck90
xr0mip1 r0mi_p q0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xr0mip2 r0_xm ck270 r0mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr0min2 r0_xm ckb270 r0mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0min1 r0mi_n q0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0mon r0_ym r0_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xr0mop r0_ym r0_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr0mfp1 r0mf_p r0_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr0mfp2 r0_xm ckb270 r0mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0mfn2 r0_xm ck270 r0mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0mfn1 r0mf_n r0_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0sip1 r0si_p r0_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xr0sip2 x0 ckb270 r0si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr0sin2 x0 ck270 r0si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0sin1 r0si_n r0_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0son y0 x0 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds select windows that open 1 UI after the clock edge (r1 and r3 also drive the copy flop)
xr0sop y0 x0 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr0sfp1 r0sf_p y0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr0sfp2 x0 ck270 r0sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0sfn2 x0 ckb270 r0sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0sfn1 r0sf_n y0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1mip1 r1mi_p q1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xr1mip2 r1_xm ck270 r1mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1min2 r1_xm ckb270 r1mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1min1 r1mi_n q1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1mon r1_ym r1_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xr1mop r1_ym r1_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr1mfp1 r1mf_p r1_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr1mfp2 r1_xm ckb270 r1mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1mfn2 r1_xm ck270 r1mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1mfn1 r1mf_n r1_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1sip1 r1si_p r1_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xr1sip2 x1 ckb270 r1si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1sin2 x1 ck270 r1si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1sin1 r1si_n r1_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1son y1 x1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds select windows that open 1 UI after the clock edge (r1 and r3 also drive the copy flop)
xr1sop y1 x1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1sfp1 r1sf_p y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr1sfp2 x1 ck270 r1sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1sfn2 x1 ckb270 r1sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1sfn1 r1sf_n y1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2mip1 r2mi_p q2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xr2mip2 r2_xm ck90 r2mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2min2 r2_xm ckb90 r2mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2min1 r2mi_n q2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2mon r2_ym r2_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xr2mop r2_ym r2_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2mfp1 r2mf_p r2_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr2mfp2 r2_xm ckb90 r2mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2mfn2 r2_xm ck90 r2mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2mfn1 r2mf_n r2_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2sip1 r2si_p r2_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xr2sip2 x2 ckb90 r2si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2sin2 x2 ck90 r2si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2sin1 r2si_n r2_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2son y2 x2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds select windows that open 1 UI after the clock edge (r1 and r3 also drive the copy flop)
xr2sop y2 x2 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2sfp1 r2sf_p y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr2sfp2 x2 ck90 r2sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2sfn2 x2 ckb90 r2sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2sfn1 r2sf_n y2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3mip1 r3mi_p q3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xr3mip2 r3_xm ck90 r3mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3min2 r3_xm ckb90 r3mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3min1 r3mi_n q3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3mon r3_ym r3_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xr3mop r3_ym r3_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr3mfp1 r3mf_p r3_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr3mfp2 r3_xm ckb90 r3mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3mfn2 r3_xm ck90 r3mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3mfn1 r3mf_n r3_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3sip1 r3si_p r3_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xr3sip2 x3 ckb90 r3si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr3sin2 x3 ck90 r3si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3sin1 r3si_n r3_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3son y3 x3 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds select windows that open 1 UI after the clock edge (r1 and r3 also drive the copy flop)
xr3sop y3 x3 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr3sfp1 r3sf_p y3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr3sfp2 x3 ck90 r3sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3sfn2 x3 ckb90 r3sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3sfn1 r3sf_n y3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Copy q3 on ck270 and q1 on ck90 for the post windows 0 and 2.
* The first copies change on the edge that closes those windows.
xc3mip1 c3mi_p y3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xc3mip2 c3_xm ck270 c3mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3min2 c3_xm ckb270 c3mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3min1 c3mi_n y3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3mon c3_ym c3_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xc3mop c3_ym c3_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc3mfp1 c3mf_p c3_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc3mfp2 c3_xm ckb270 c3mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3mfn2 c3_xm ck270 c3mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3mfn1 c3mf_n c3_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3sip1 c3si_p c3_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xc3sip2 z3 ckb270 c3si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc3sin2 z3 ck270 c3si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3sin1 c3si_n c3_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3son w3 z3 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds a post window that opens 1 UI after the clock edge
xc3sop w3 z3 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc3sfp1 c3sf_p w3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc3sfp2 z3 ck270 c3sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3sfn2 z3 ckb270 c3sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3sfn1 c3sf_n w3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1mip1 c1mi_p y1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ master input at 2u/1u, so that the copy flops take y within the 2 UI after its launch at ss_hot
xc1mip2 c1_xm ck90 c1mi_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1min2 c1_xm ckb90 c1mi_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1min1 c1mi_n y1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1mon c1_ym c1_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the slave input
xc1mop c1_ym c1_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc1mfp1 c1mf_p c1_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc1mfp2 c1_xm ckb90 c1mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1mfn2 c1_xm ck90 c1mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1mfn1 c1mf_n c1_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1sip1 c1si_p c1_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave input at 5u/2.5u, drives the slave inverter and one or two select stacks within 1 UI of the clock edge
xc1sip2 z1 ckb90 c1si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc1sin2 z1 ck90 c1si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1sin1 c1si_n c1_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1son w1 z1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slave inverter at 2.5u/5u, its output feeds a post window that opens 1 UI after the clock edge
xc1sop w1 z1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc1sfp1 c1sf_p w1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc1sfp2 z1 ck90 c1sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1sfn2 z1 ckb90 c1sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1sfn1 c1sf_n w1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dm select, window k opens on ck k and closes on ck k+1
xwm0p1 wm0_p1 x0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ select PMOS at 4.5u, twice the NMOS, so that three series devices pull up about as fast as they pull down
xwm0p2 wm0_p2 ck90 wm0_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm0p3 sm ckb0 wm0_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm0n3 sm ck0 wm0_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ select NMOS at 2.25u, wider adds as much stored charge on the select node as drive
xwm0n2 wm0_n2 ckb90 wm0_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm0n1 wm0_n1 x0 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm1p1 wm1_p1 x1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm1p2 wm1_p2 ck180 wm1_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm1p3 sm ckb90 wm1_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm1n3 sm ck90 wm1_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm1n2 wm1_n2 ckb180 wm1_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm1n1 wm1_n1 x1 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm2p1 wm2_p1 x2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm2p2 wm2_p2 ck270 wm2_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm2p3 sm ckb180 wm2_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm2n3 sm ck180 wm2_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm2n2 wm2_n2 ckb270 wm2_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm2n1 wm2_n1 x2 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm3p1 wm3_p1 x3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm3p2 wm3_p2 ck0 wm3_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm3p3 sm ckb270 wm3_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwm3n3 sm ck270 wm3_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm3n2 wm3_n2 ckb0 wm3_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwm3n1 wm3_n1 x3 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* output for two pre-drivers and the route
xbm1n um sm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ first buffer NMOS at 2.5u lowers its threshold and shares the data-dependent select delay between rising and falling edges
xbm1p um sm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbm2n dm um vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbm2p dm um vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dmb select, window k opens on ck k and closes on ck k+1
xwmb0p1 wmb0_p1 y0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ select PMOS at 4.5u, twice the NMOS, so that three series devices pull up about as fast as they pull down
xwmb0p2 wmb0_p2 ck90 wmb0_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb0p3 smb ckb0 wmb0_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb0n3 smb ck0 wmb0_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ select NMOS at 2.25u, wider adds as much stored charge on the select node as drive
xwmb0n2 wmb0_n2 ckb90 wmb0_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb0n1 wmb0_n1 y0 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb1p1 wmb1_p1 y1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb1p2 wmb1_p2 ck180 wmb1_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb1p3 smb ckb90 wmb1_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb1n3 smb ck90 wmb1_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb1n2 wmb1_n2 ckb180 wmb1_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb1n1 wmb1_n1 y1 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb2p1 wmb2_p1 y2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb2p2 wmb2_p2 ck270 wmb2_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb2p3 smb ckb180 wmb2_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb2n3 smb ck180 wmb2_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb2n2 wmb2_n2 ckb270 wmb2_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb2n1 wmb2_n1 y2 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb3p1 wmb3_p1 y3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb3p2 wmb3_p2 ck0 wmb3_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb3p3 smb ckb270 wmb3_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwmb3n3 smb ck270 wmb3_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb3n2 wmb3_n2 ckb0 wmb3_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwmb3n1 wmb3_n1 y3 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* output for two pre-drivers and the route
xbmb1n umb smb vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ first buffer NMOS at 2.5u lowers its threshold and shares the data-dependent select delay between rising and falling edges
xbmb1p umb smb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbmb2n dmb umb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbmb2p dmb umb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dp select, window k opens on ck k and closes on ck k+1
xwp0p1 wp0_p1 z3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ select PMOS at 4.5u, twice the NMOS, so that three series devices pull up about as fast as they pull down
xwp0p2 wp0_p2 ck90 wp0_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp0p3 sp ckb0 wp0_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp0n3 sp ck0 wp0_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ select NMOS at 2.25u, wider adds as much stored charge on the select node as drive
xwp0n2 wp0_n2 ckb90 wp0_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp0n1 wp0_n1 z3 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp1p1 wp1_p1 x0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp1p2 wp1_p2 ck180 wp1_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp1p3 sp ckb90 wp1_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp1n3 sp ck90 wp1_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp1n2 wp1_n2 ckb180 wp1_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp1n1 wp1_n1 x0 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp2p1 wp2_p1 z1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp2p2 wp2_p2 ck270 wp2_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp2p3 sp ckb180 wp2_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp2n3 sp ck180 wp2_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp2n2 wp2_n2 ckb270 wp2_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp2n1 wp2_n1 z1 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp3p1 wp3_p1 x2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp3p2 wp3_p2 ck0 wp3_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp3p3 sp ckb270 wp3_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwp3n3 sp ck270 wp3_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp3n2 wp3_n2 ckb0 wp3_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwp3n1 wp3_n1 x2 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* output for two pre-drivers and the route
xbp1n up sp vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ first buffer NMOS at 2.5u lowers its threshold and shares the data-dependent select delay between rising and falling edges
xbp1p up sp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbp2n dp up vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbp2p dp up vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dpb select, window k opens on ck k and closes on ck k+1
xwpb0p1 wpb0_p1 w3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ select PMOS at 4.5u, twice the NMOS, so that three series devices pull up about as fast as they pull down
xwpb0p2 wpb0_p2 ck90 wpb0_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb0p3 spb ckb0 wpb0_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb0n3 spb ck0 wpb0_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ select NMOS at 2.25u, wider adds as much stored charge on the select node as drive
xwpb0n2 wpb0_n2 ckb90 wpb0_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb0n1 wpb0_n1 w3 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb1p1 wpb1_p1 y0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb1p2 wpb1_p2 ck180 wpb1_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb1p3 spb ckb90 wpb1_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb1n3 spb ck90 wpb1_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb1n2 wpb1_n2 ckb180 wpb1_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb1n1 wpb1_n1 y0 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb2p1 wpb2_p1 w1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb2p2 wpb2_p2 ck270 wpb2_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb2p3 spb ckb180 wpb2_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb2n3 spb ck180 wpb2_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb2n2 wpb2_n2 ckb270 wpb2_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb2n1 wpb2_n1 w1 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb3p1 wpb3_p1 y2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb3p2 wpb3_p2 ck0 wpb3_p1 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb3p3 spb ckb270 wpb3_p2 vdd sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xwpb3n3 spb ck270 wpb3_n2 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb3n2 wpb3_n2 ckb0 wpb3_n1 vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xwpb3n1 wpb3_n1 y2 vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* output for two pre-drivers and the route
xbpb1n upb spb vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ first buffer NMOS at 2.5u lowers its threshold and shares the data-dependent select delay between rising and falling edges
xbpb1p upb spb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbpb2n dpb upb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbpb2p dpb upb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Cross-coupled pairs hold each output and its complement to one crossing.
xkumn umb um vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair at a third of the first buffer, ties um to umb without slowing either
xkump umb um vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkumbn um umb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair at a third of the first buffer, ties um to umb without slowing either
xkumbp um umb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkupn upb up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair at a third of the first buffer, ties um to umb without slowing either
xkupp upb up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkupbn up upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair at a third of the first buffer, ties um to umb without slowing either
xkupbp up upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkdmn dmb dm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdmp dmb dm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdmbn dm dmb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdmbp dm dmb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdpn dpb dp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdpp dpb dp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdpbn dp dpb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdpbp dp dpb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends
