# Comparator kickback and decision memory

## One preamplifier stage

The first cut of tx_zcal_cmp had one PMOS preamplifier stage (96u/1u pair, 8 kohm rppd loads) in front of a StrongARM latch with 16u/0.5u input devices. In bench/tb_cmp.sp at tt (schematic), out was high at every common mode with inp 2 mV below inn, so the ramp never tripped.

The latch tail node jumps from about 0.64 V to the supply at each rising clock edge. Through the Cgs of the large latch input devices it lifted both preamplifier outputs by 100 to 170 mV, and through the input pair's Cgd it lifted inn (behind 5 kohm) by about 36 mV, against a few millivolts on inp (behind 25 ohm). The output on the inn side moved further, because its Cgd load floated with inn, and the latch resolved that difference instead of the input.

The fix is a second PMOS stage (32u/0.5u pair, 20 kohm loads) between the first stage and a smaller latch (8u/0.3u input devices). The first stage then sees only what leaks back through the second stage's Cgd. The added gain (about 5.7) also divides the latch offset further.

## Decision memory on the 5 kohm input

With two stages the trip point was found (about +0.53 mV at tt without mismatch, from the same impedance imbalance), but the 0.1 mV toggle test failed at every common mode. Each output change came one clock late, so the decision followed the previous input. The kick on inn still peaked at about 13 mV, and its decision-dependent part decays with the 5 kohm times the pair's gate capacitance (about 5 ns), so a fraction of a millivolt was still on inn at the next strobe.

The fix is about 1 pF of cap_cmim on each input inside the block. The peak kick on inn fell to about 3.5 mV, the toggle test passed in 0.85 ns at tt, and the systematic offset fell to about +0.12 mV. Both inputs carry the same capacitor, so the kick stays closer to common mode at the gates.

Note that the input capacitance is then about 2 pF on each input. On vhalf behind a few kohm it settles in about 10 to 20 ns after enable, which is far inside the regulator settle step. On inp behind the replica it settles in well under a clock.

## Decision time at ss_hot

With the input caps in place, bench/tb_cmp.sp at ss_hot (schematic) gave a decision time of 1.21 to 1.23 ns for the 0.1 mV toggle, over the 1 ns limit. A transient of the same toggle split it as follows: clk to the latch strobe 0.16 ns through a NAND and two inverters, strobe to la 0.51 ns, la to the SR set input 0.30 ns, and the NAND pair and output inverter 0.27 ns.

Three changes brought the same split to 0.85 ns at ss_hot. The latch input devices went from 8u/0.3u to 8u/0.13u and the cross-coupled PMOS from 2u to 3u, which cut the regeneration to 0.33 ns. One 4u NAND now drives the strobe directly. The NOR inputs that take la and lb went from 0.5u to 1u NMOS, and the NAND pair from 1u to 1.5u.

## Slow ramp replaced by bisection

The first bench ramped inp by 4 mV over 400 clocks. One common mode took about 2.7 minutes of CPU time at 20 ps print steps, so one corner took 8 minutes and 8 mismatch samples at three corners would have taken over 3 hours. The bench now bisects the trip point with 11 runs of six clocks each (4 uV resolution over plus and minus 4 mV), which takes about 2 minutes a corner. Each run starts from the DC point with the input held, so slow drift over hundreds of clocks is not covered by it. The kickback run reports the average shift of inn over five clocks instead.
