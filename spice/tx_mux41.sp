* tx_mux41

.subckt tx_mux41 vdd vss q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb

* retime q0 q1 on ck270, q2 q3 on ck90
xr0mip1 r0mi_p q0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xr0mip2 r0_xm ck270 r0mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr0min2 r0_xm ckb270 r0mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr0min1 r0mi_n q0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr0mon r0_ym r0_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xr0mop r0_ym r0_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr0mfp1 r0mf_p r0_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr0mfp2 r0_xm ckb270 r0mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0mfn2 r0_xm ck270 r0mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0mfn1 r0mf_n r0_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0sip1 r0si_p r0_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xr0sip2 x0 ckb270 r0si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr0sin2 x0 ck270 r0si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0sin1 r0si_n r0_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0bip1 r0bi_p r0_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xr0bip2 y0 ckb270 r0bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr0bin2 y0 ck270 r0bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0bin1 r0bi_n r0_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr0sfp1 r0sf_p y0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xr0sfp2 x0 ck270 r0sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0sfn2 x0 ckb270 r0sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0sfn1 r0sf_n y0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0bfp1 r0bf_p x0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0bfp2 y0 ck270 r0bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr0bfn2 y0 ckb270 r0bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0bfn1 r0bf_n x0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1mip1 r1mi_p q1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xr1mip2 r1_xm ck270 r1mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr1min2 r1_xm ckb270 r1mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr1min1 r1mi_n q1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr1mon r1_ym r1_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xr1mop r1_ym r1_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr1mfp1 r1mf_p r1_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr1mfp2 r1_xm ckb270 r1mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1mfn2 r1_xm ck270 r1mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1mfn1 r1mf_n r1_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1sip1 r1si_p r1_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xr1sip2 x1 ckb270 r1si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1sin2 x1 ck270 r1si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1sin1 r1si_n r1_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1bip1 r1bi_p r1_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xr1bip2 y1 ckb270 r1bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1bin2 y1 ck270 r1bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1bin1 r1bi_n r1_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr1sfp1 r1sf_p y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xr1sfp2 x1 ck270 r1sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1sfn2 x1 ckb270 r1sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1sfn1 r1sf_n y1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1bfp1 r1bf_p x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1bfp2 y1 ck270 r1bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1bfn2 y1 ckb270 r1bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1bfn1 r1bf_n x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2mip1 r2mi_p q2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xr2mip2 r2_xm ck90 r2mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2min2 r2_xm ckb90 r2mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr2min1 r2mi_n q2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr2mon r2_ym r2_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xr2mop r2_ym r2_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2mfp1 r2mf_p r2_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr2mfp2 r2_xm ckb90 r2mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2mfn2 r2_xm ck90 r2mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2mfn1 r2mf_n r2_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2sip1 r2si_p r2_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xr2sip2 x2 ckb90 r2si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2sin2 x2 ck90 r2si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2sin1 r2si_n r2_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2bip1 r2bi_p r2_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xr2bip2 y2 ckb90 r2bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2bin2 y2 ck90 r2bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2bin1 r2bi_n r2_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr2sfp1 r2sf_p y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xr2sfp2 x2 ck90 r2sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2sfn2 x2 ckb90 r2sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2sfn1 r2sf_n y2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2bfp1 r2bf_p x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2bfp2 y2 ck90 r2bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2bfn2 y2 ckb90 r2bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2bfn1 r2bf_n x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3mip1 r3mi_p q3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xr3mip2 r3_xm ck90 r3mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr3min2 r3_xm ckb90 r3mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr3min1 r3mi_n q3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr3mon r3_ym r3_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xr3mop r3_ym r3_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr3mfp1 r3mf_p r3_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xr3mfp2 r3_xm ckb90 r3mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3mfn2 r3_xm ck90 r3mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3mfn1 r3mf_n r3_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3sip1 r3si_p r3_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xr3sip2 x3 ckb90 r3si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr3sin2 x3 ck90 r3si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3sin1 r3si_n r3_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3bip1 r3bi_p r3_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xr3bip2 y3 ckb90 r3bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr3bin2 y3 ck90 r3bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3bin1 r3bi_n r3_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr3sfp1 r3sf_p y3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xr3sfp2 x3 ck90 r3sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3sfn2 x3 ckb90 r3sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3sfn1 r3sf_n y3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3bfp1 r3bf_p x3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3bfp2 y3 ck90 r3bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3bfn2 y3 ckb90 r3bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3bfn1 r3bf_n x3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* copy q3 on ck270 and q1 on ck90 for the post windows 0 and 2
xc3mip1 c3mi_p y3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xc3mip2 c3_xm ck270 c3mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc3min2 c3_xm ckb270 c3mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc3min1 c3mi_n y3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc3mon c3_ym c3_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xc3mop c3_ym c3_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc3mfp1 c3mf_p c3_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc3mfp2 c3_xm ckb270 c3mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3mfn2 c3_xm ck270 c3mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3mfn1 c3mf_n c3_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3sip1 c3si_p c3_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xc3sip2 z3 ckb270 c3si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc3sin2 z3 ck270 c3si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3sin1 c3si_n c3_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3bip1 c3bi_p c3_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xc3bip2 w3 ckb270 c3bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc3bin2 w3 ck270 c3bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3bin1 c3bi_n c3_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc3sfp1 c3sf_p w3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xc3sfp2 z3 ck270 c3sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3sfn2 z3 ckb270 c3sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3sfn1 c3sf_n w3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3bfp1 c3bf_p z3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3bfp2 w3 ck270 c3bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3bfn2 w3 ckb270 c3bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3bfn1 c3bf_n z3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1mip1 c1mi_p y1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ master input at 3u/1.5u, drives the master inverter and the complement slave input
xc1mip2 c1_xm ck90 c1mi_p vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc1min2 c1_xm ckb90 c1mi_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc1min1 c1mi_n y1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc1mon c1_ym c1_xm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ master inverter at 1.5u/3u, drives the true slave input
xc1mop c1_ym c1_xm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc1mfp1 c1mf_p c1_ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper at 0.6u/0.3u, weak enough for the clocked input to overturn
xc1mfp2 c1_xm ckb90 c1mf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1mfn2 c1_xm ck90 c1mf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1mfn1 c1mf_n c1_ym vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1sip1 c1si_p c1_ym vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slave inputs at 5u/2.5u, each drives up to 70 fF of wire and two NAND inputs within 1 UI at ss_hot
xc1sip2 z1 ckb90 c1si_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc1sin2 z1 ck90 c1si_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1sin1 c1si_n c1_ym vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1bip1 c1bi_p c1_xm vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ complement slave input, same size and clocks as the true one, so that both bits settle together
xc1bip2 w1 ckb90 c1bi_p vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc1bin2 w1 ck90 c1bi_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1bin1 c1bi_n c1_xm vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc1sfp1 c1sf_p w1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keepers at 0.6u/0.3u, each slave output held by the other
xc1sfp2 z1 ck90 c1sf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1sfn2 z1 ckb90 c1sf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1sfn1 c1sf_n w1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1bfp1 c1bf_p z1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1bfp2 w1 ck90 c1bf_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1bfn2 w1 ckb90 c1bf_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1bfn1 c1bf_n z1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* window pulses, p k high from ck k rising to ck k+1 rising
xpg0p1 pb0 ck0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pulse NAND at 3u/3u, the only load of ck0 and ck180, kept small for their clock chains
xpg0p2 pb0 ckb90 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg0n2 pb0 ck0 pg0_n1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the opening phase next to the output, the closing phase at the rail
xpg0n1 pg0_n1 ckb90 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg0in p0 pb0 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pulse driver at 4u/8u, drives four NAND pulse inputs and the rows across both select bands
xpg0ip p0 pb0 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpg1p1 pb1 ck90 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg1p2 pb1 ckb180 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg1n2 pb1 ck90 pg1_n1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg1n1 pg1_n1 ckb180 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg1in p1 pb1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpg1ip p1 pb1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpg2p1 pb2 ck180 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg2p2 pb2 ckb270 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg2n2 pb2 ck180 pg2_n1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg2n1 pg2_n1 ckb270 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg2in p2 pb2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpg2ip p2 pb2 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpg3p1 pb3 ck270 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg3p2 pb3 ckb0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg3n2 pb3 ck270 pg3_n1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg3n1 pg3_n1 ckb0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpg3in p3 pb3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpg3ip p3 pb3 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* dm select, NAND2 of each window's pulse and bit, then a NAND and NOR tree
xwm0p1 am0 y0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ window NAND at 1.5u/1.5u, kept small because the NANDs of every 1 bit switch each period
xwm0p2 am0 p0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm0n2 am0 p0 wm0_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pulse device next to the output, so that no stored node reaches it while the pulse is low
xwm0n1 wm0_n1 y0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm1p1 am1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm1p2 am1 p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm1n2 am1 p1 wm1_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm1n1 wm1_n1 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm2p1 am2 y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm2p2 am2 p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm2n2 am2 p2 wm2_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm2n1 wm2_n1 y2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm3p1 am3 y3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm3p2 am3 p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm3n2 am3 p3 wm3_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwm3n1 wm3_n1 y3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt02p1 bm02 am0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tree NAND at 1.5u/3u per stack, two stacks in swapped order, so that either input falls through the same stack
xwmt02p2 bm02 am2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmt02n4 bm02 am0 wmt02_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt02n3 wmt02_n1 am2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt02n2 bm02 am2 wmt02_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt02n1 wmt02_n2 am0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt13p1 bm13 am1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmt13p2 bm13 am3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmt13n4 bm13 am1 wmt13_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt13n3 wmt13_n1 am3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt13n2 bm13 am3 wmt13_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmt13n1 wmt13_n2 am1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbm1n1 um bm02 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ NOR at 2.5u/5u, drives the output stage at fanout 3, its PMOS in two swapped stacks like the tree NAND
xbm1n2 um bm13 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbm1p4 wmu_p1 bm02 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbm1p3 um bm13 wmu_p1 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbm1p2 wmu_p2 bm13 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbm1p1 um bm02 wmu_p2 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbm2n dm um vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbm2p dm um vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dmb select, NAND2 of each window's pulse and bit, then a NAND and NOR tree
xwmb0p1 amb0 x0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ window NAND at 1.5u/1.5u, kept small because the NANDs of every 1 bit switch each period
xwmb0p2 amb0 p0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb0n2 amb0 p0 wmb0_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pulse device next to the output, so that no stored node reaches it while the pulse is low
xwmb0n1 wmb0_n1 x0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb1p1 amb1 x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb1p2 amb1 p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb1n2 amb1 p1 wmb1_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb1n1 wmb1_n1 x1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb2p1 amb2 x2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb2p2 amb2 p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb2n2 amb2 p2 wmb2_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb2n1 wmb2_n1 x2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb3p1 amb3 x3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb3p2 amb3 p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb3n2 amb3 p3 wmb3_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmb3n1 wmb3_n1 x3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt02p1 bmb02 amb0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tree NAND at 1.5u/3u per stack, two stacks in swapped order, so that either input falls through the same stack
xwmbt02p2 bmb02 amb2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmbt02n4 bmb02 amb0 wmbt02_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt02n3 wmbt02_n1 amb2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt02n2 bmb02 amb2 wmbt02_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt02n1 wmbt02_n2 amb0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt13p1 bmb13 amb1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmbt13p2 bmb13 amb3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwmbt13n4 bmb13 amb1 wmbt13_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt13n3 wmbt13_n1 amb3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt13n2 bmb13 amb3 wmbt13_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwmbt13n1 wmbt13_n2 amb1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbmb1n1 umb bmb02 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ NOR at 2.5u/5u, drives the output stage at fanout 3, its PMOS in two swapped stacks like the tree NAND
xbmb1n2 umb bmb13 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbmb1p4 wmbu_p1 bmb02 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbmb1p3 umb bmb13 wmbu_p1 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbmb1p2 wmbu_p2 bmb13 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbmb1p1 umb bmb02 wmbu_p2 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbmb2n dmb umb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbmb2p dmb umb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dp select, NAND2 of each window's pulse and bit, then a NAND and NOR tree
xwp0p1 ap0 w3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ window NAND at 1.5u/1.5u, kept small because the NANDs of every 1 bit switch each period
xwp0p2 ap0 p0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp0n2 ap0 p0 wp0_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pulse device next to the output, so that no stored node reaches it while the pulse is low
xwp0n1 wp0_n1 w3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp1p1 ap1 y0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp1p2 ap1 p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp1n2 ap1 p1 wp1_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp1n1 wp1_n1 y0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp2p1 ap2 w1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp2p2 ap2 p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp2n2 ap2 p2 wp2_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp2n1 wp2_n1 w1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp3p1 ap3 y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp3p2 ap3 p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp3n2 ap3 p3 wp3_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwp3n1 wp3_n1 y2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt02p1 bp02 ap0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tree NAND at 1.5u/3u per stack, two stacks in swapped order, so that either input falls through the same stack
xwpt02p2 bp02 ap2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpt02n4 bp02 ap0 wpt02_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt02n3 wpt02_n1 ap2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt02n2 bp02 ap2 wpt02_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt02n1 wpt02_n2 ap0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt13p1 bp13 ap1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpt13p2 bp13 ap3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpt13n4 bp13 ap1 wpt13_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt13n3 wpt13_n1 ap3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt13n2 bp13 ap3 wpt13_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpt13n1 wpt13_n2 ap1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbp1n1 up bp02 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ NOR at 2.5u/5u, drives the output stage at fanout 3, its PMOS in two swapped stacks like the tree NAND
xbp1n2 up bp13 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbp1p4 wpu_p1 bp02 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp1p3 up bp13 wpu_p1 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp1p2 wpu_p2 bp13 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp1p1 up bp02 wpu_p2 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbp2n dp up vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbp2p dp up vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* dpb select, NAND2 of each window's pulse and bit, then a NAND and NOR tree
xwpb0p1 apb0 z3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ window NAND at 1.5u/1.5u, kept small because the NANDs of every 1 bit switch each period
xwpb0p2 apb0 p0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb0n2 apb0 p0 wpb0_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pulse device next to the output, so that no stored node reaches it while the pulse is low
xwpb0n1 wpb0_n1 z3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb1p1 apb1 x0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb1p2 apb1 p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb1n2 apb1 p1 wpb1_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb1n1 wpb1_n1 x0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb2p1 apb2 z1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb2p2 apb2 p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb2n2 apb2 p2 wpb2_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb2n1 wpb2_n1 z1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb3p1 apb3 x2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb3p2 apb3 p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb3n2 apb3 p3 wpb3_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpb3n1 wpb3_n1 x2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt02p1 bpb02 apb0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tree NAND at 1.5u/3u per stack, two stacks in swapped order, so that either input falls through the same stack
xwpbt02p2 bpb02 apb2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpbt02n4 bpb02 apb0 wpbt02_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt02n3 wpbt02_n1 apb2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt02n2 bpb02 apb2 wpbt02_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt02n1 wpbt02_n2 apb0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt13p1 bpb13 apb1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpbt13p2 bpb13 apb3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwpbt13n4 bpb13 apb1 wpbt13_n1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt13n3 wpbt13_n1 apb3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt13n2 bpb13 apb3 wpbt13_n2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xwpbt13n1 wpbt13_n2 apb1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbpb1n1 upb bpb02 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ NOR at 2.5u/5u, drives the output stage at fanout 3, its PMOS in two swapped stacks like the tree NAND
xbpb1n2 upb bpb13 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbpb1p4 wpbu_p1 bpb02 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbpb1p3 upb bpb13 wpbu_p1 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbpb1p2 wpbu_p2 bpb13 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbpb1p1 upb bpb02 wpbu_p2 vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbpb2n dpb upb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ output stage at 6u/12u, drives two pre-driver inputs and the 100 um route
xbpb2p dpb upb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Cross-coupled pairs hold each output and its complement to one crossing.
xkumn umb um vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair on the NOR outputs, ties them without slowing either
xkump umb um vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkumbn um umb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkumbp um umb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkupn upb up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pair on the NOR outputs, ties them without slowing either
xkupp upb up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkupbn up upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkupbp up upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkdmn dmb dm vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdmp dmb dm vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdmbn dm dmb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkdmbp dm dmb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdpn dpb dp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pair at a quarter of the output stage, pulls the dm/dmb and dp/dpb crossings together
xkdpp dpb dp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkdpbn dp dpb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xkdpbp dp dpb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends
