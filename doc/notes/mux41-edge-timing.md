# tx_mux41 edge timing

tx_mux41 retimes q0 and q1 on the ck270 rising edge and q2 and q3 on the ck90 rising edge with master-slave flops, and copies q3 again on ck270 and q1 again on ck90 for the post windows 0 and 2. Each flop has two slave stages with the same clocks and sizes, one fed from each node of the master, so the true bit (y) and its complement (x) settle together.

The select works on four pulses, made once from the phases and shared by the four outputs. Pulse p k is ck k AND ckb k+1 (a NAND2 and an inverter), so it is high for the one UI of window k. Each output (dm, dmb, dp, dpb) has a NAND2 per window, with the pulse device next to the output node and the bit's device at the rail. Two NAND2 then join the windows that never neighbour (0 with 2, 1 with 3), and a NOR2 and the output inverter follow. While its pulse is low, a window NAND's output is held high by the pulse PMOS, and its one inner node hangs below the pulse device, so no node that holds the previous word reaches the select. The bit is launched a UI before its pulse rises and settles at the rail before it. The tree NANDs and the NOR have two stacks in swapped order, so that either input switches through the same stack. Weak cross-coupled pairs tie um to umb and up to upb, and stronger ones tie dm to dmb and dp to dpb.

The budget is a duty-cycle and phase-spacing error (edge_pp) of at most 0.05 UI peak to peak on each output, a complement skew under 10 ps, and a window delay from its opening edge that is the same within 5 ps whatever the previous word's bit, at every corner. tx_clkbuf and tx_clkdiv are the clock source and the pre-drivers are the load. The block's own sign-off row is the shortest pulse on any output with the word 0x0086 repeated, at least 0.5 UI. The architecture's energy budget for tx_mux41 is 0.6 pJ/bit.

## Testbench

bench/tb_mux41.sp feeds tx_clkbuf from four bench phases behind 100 ohm with 50 ps edges and holds tx_clkdiv in reset on tx_clkbuf's ckdiv output. The phases start as they stand just before ck0 rises (ck180_in and ck270_in high, ck0_in and ck90_in low), a state that they pass through in operation. Started all low, every buffered phase is high, all four windows open at once, and at ss, 1.14 V, -40 C the operating point fails. Each output drives a 20 fF route and then the two tx_predrv instances of the lane (side p takes dm dmb dp dpb, side n takes dmb dm dpb dp), each loaded by its own tx_drv. hs_en is high and the leg bits hold the long profile at code 48 with k = 13 (main 34, post 14, on the pull-up and the pull-down). Vs is a 0.4 V source behind 1 ohm, and the pads carry 200 fF each and 100 ohm between them.

One transient carries three sections of data on q0 to q3, one after the other, so that they share one settling time:

| Section | Data on dm | Window measured |
|---|---|---|
| word | 0x0086 repeated | 48 UI (three words) from 10.5 ns |
| prbs | PRBS7 (x^7 + x^6 + 1) | 127 UI, one whole period |
| toggle | 0x0F0F repeated, every window toggles from one word to the next | 32 UI (two words) |

The q sources are PWL sources written into the deck by `bench/mux41_stream.py` between the two marker lines that name it. Bit 4j + k of dm goes on q k in period j, switching 100 ps after the ck180 bench edge. Run the script again after you change a section, and `tests/test_mux41_stream.py` checks that the deck holds what the script writes. Each window starts 0.75 UI after a rising edge of ck0 at the tx_mux41 pins, away from every output crossing, two periods after its section starts, and it holds a whole number of periods of its pattern. Every output must therefore cross exactly 12, 64 and 8 times in the three windows.

| Figure | Meaning |
|---|---|
| min_pulse_{dm,dmb,dp,dpb}_ui, min_pulse_ui | Shortest interval between two crossings of that output, and of any output, in the word window. min_pulse_ui is the row of signoff/tx_mux41.toml |
| edge_pp_{section}_{output}_ui | Peak-to-peak error of the crossings in the window against a 1 UI grid started at its first crossing |
| skew_{section}_{dm,dp}_ps | Largest time between a crossing and the nearest crossing of its complement, both ways |
| energy_{section}_mux41_pj, energy_{section}_clkbuf_pj | Charge from each block's supply over the window, times its supply, per bit (word and prbs) |
| edge_pp_{output}_ui, skew_dm_ps, skew_dp_ps, energy_mux41_pj, energy_clkbuf_pj | The worst of the sections, the figures that the goals of tx_mux41 are judged on |
| min_pulse_{prbs,toggle}_*, crossings_{section}_{output} | The shortest pulse in the other windows, and the crossings counted in each window |
| phase_rise_err_{phase}_ps, phase_fall_err_{phase}_ps | Crossing of each of the eight phases at the tx_mux41 pins, minus its place. The place is ck0's rising edge after 10 ns plus one UI per quarter period of the phase (ck90 and ckb270 one UI, ck180 and ckb0 two), and half a period more for the falling edge |
| phase_err_max_ps | The largest of the sixteen, in magnitude |

A crossing is paired with the first crossing of its complement after a point half a UI before it, so a crossing near the start of a window is never paired by count with one of the next pulse. An output that crosses more or fewer times than its window holds prints min_pulse 0 and edge_pp 1, a crossing without a partner within half a UI prints a skew of 1000 ps, a phase edge that cannot be measured prints 1000 ps, and a supply integral that fails prints 1000 pJ, so that a failed measure never reads as a pass. Every output crosses at least once more after each window, so no measure runs off the end of the transient while the block works. The pre-drivers draw from their own supply, which neither energy includes. energy_clkbuf_pj includes the divider clock inverter and its three dummies, and tx_clkdiv held in reset.

The deck writes its waveforms to tb_mux41.txt (outputs, phases, um to upb and q0 to q3), from which each window's delay can be read: a crossing of dm comes a little over one UI after the rising edge of the phase that opens its window.

Run it with `signoff sim signoff/tx_mux41.toml mux41 --corner tt` (add `--schematic` for the schematic). The transient is 110.7 ns long. In `signoff run signoff/tx_mux41.toml -j 3` on a shared machine the three corners ran side by side in 734 s of wall time, about 12 CPU minutes each (attempt 15, extracted), against 849 to 1078 s for the two words alone in attempts 11 and 12.

## Clock tree

Each chain of tx_clkbuf drives one phase and the complement of the opposite phase (the 270 chain drives ck90 and ckb270), so every complement is the same waveform through the same chain. The 90 and 270 chains clock three retiming flops per net as well as one pulse NAND input, with 36 to 39 fF of wiring per net on the extracted block, while ck0, ck180 and their complements drive one pulse NAND input with 13 to 16 fF. The two light chains are therefore about a third of the heavy ones.

tx_clkdiv no longer hangs on ck90. It takes its clock (ckdiv) from its own 3.5u/7u inverter on the middle node of the 270 chain, and the middle nodes of the other three chains carry the same inverter with 70 fF of load, so all four chains see the same middle-stage load and no phase carries the divider.

tx_clkbuf was balanced once, after the pulse select was drawn, on the extracted block of attempt 11, with a clock deck that holds tx_clkbuf, tx_clkdiv in reset and the extracted tx_mux41 with static data (one corner takes about a minute). The heavy chains needed wider input and middle stages, with the PMOS of the input stage and the drivers and the NMOS of the middle stage widened further for the rising edge, and the light chains' driver NMOS went up by 15 % for their falling edge. The errors below are each phase's crossing at the tx_mux41 pins against its place, with ck0's rising edge as the reference.

| Phase error, rising / falling (ps) | Before, attempt 11 on the schematic, tt | ss_hot | ff_cold | After, attempt 12 extracted, tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| ck0 | 0 / +0.3 | 0 / -0.7 | 0 / +1.0 | 0 / -1.2 | 0 / -2.4 | 0 / 0 |
| ck90 | +29.9 / +10.1 | +42.9 / +12.2 | +21.9 / +8.9 | +0.6 / +2.1 | +2.8 / +1.5 | +0.8 / +3.2 |
| ck180 | 0 / +0.3 | 0 / -0.7 | 0 / +1.0 | +0.3 / -0.7 | +0.5 / -1.8 | +0.3 / +0.3 |
| ck270 | +29.8 / +9.8 | +42.7 / +11.9 | +21.8 / +8.7 | -0.1 / +1.6 | +1.8 / +0.9 | +0.3 / +2.9 |
| ckb0 | +0.1 / +1.7 | +0.1 / +1.1 | +0.1 / +2.1 | +1.2 / +0.8 | +1.8 / +0.2 | +1.0 / +1.4 |
| ckb90 | +32.7 / +10.8 | +46.7 / +13.2 | +24.0 / +9.5 | +0.9 / +1.9 | +3.1 / +1.4 | +1.0 / +3.2 |
| ckb180 | +0.1 / +1.7 | +0.1 / +1.1 | +0.1 / +2.1 | +1.3 / +1.0 | +2.1 / +0.4 | +1.2 / +1.5 |
| ckb270 | +33.3 / +11.2 | +47.6 / +13.7 | +24.4 / +9.8 | +1.7 / +2.5 | +4.4 / +2.2 | +1.6 / +3.6 |
| phase_err_max_ps | 32.9 | 47.0 | 24.1 | 2.5 | 4.4 | 3.6 |

The "before" columns are the tb_mux41 runs of attempt 11 with the chains of commit b83d796. On the extracted block with those chains the clock deck gave 35.7 ps at tt (ckb270 rising). Every phase is now within 5 ps of its place, rising and falling, at each corner. energy_clkbuf_pj went from 0.62, 0.55 and 0.70 pJ/bit (attempt 11 on the schematic) to 0.71, 0.63 and 0.80 pJ/bit (attempt 12 extracted), for the wiring and the wider chains together.

## The pulse select, attempts 10 to 12

| Attempt | Change | Run |
|---|---|---|
| 10 | pulse select as described above, complement bits from a second slave stage, tx_clkdiv on its own inverter. Pulse NAND 6u/6u, pulse driver 8u/16u, window NAND 3u/3u, tree NAND 2u/4u, NOR 3u/6u | schematic, commit b83d796 |
| 11 | as 10, with the pulse NAND at 3u/3u, the pulse driver at 4u/8u, the window NAND at 1.5u/1.5u, the tree NAND at 1.5u/3u and the NOR at 2.5u/5u, to bring tx_mux41 within 0.6 pJ/bit | schematic, commit 3efaf0c; extracted, commit 5f4b17e |
| 12 | the netlist of 11, drawn with each data spine on the side of the select half that it feeds | extracted, commit 8da88de |

The schematic runs used `signoff sim signoff/tx_mux41.toml mux41 --schematic --corner C` with tx_clkbuf before its balance, and the extracted runs `signoff run signoff/tx_mux41.toml -j 3` with the balanced tx_clkbuf, all on 21 December 2026. The drawing of attempt 11 put each true bit's spine (y, w) on the right, so every data net crossed the axis to reach its half. That left the complement halves 4 to 7 fF apart on um, dm and the tree nodes, and attempt 12 moved the spines.

The window delay row is the change in a window's delay from its opening edge between a repeated bit (0x0086) and a fresh one (0x0F0F), the largest over the four outputs (see the testbench section).

| Figure | Goal | 10 tt | 10 ss_hot | 10 ff_cold | 11 tt | 11 ss_hot | 11 ff_cold |
|---|---|---|---|---|---|---|---|
| Netlist | | schematic | schematic | schematic | schematic | schematic | schematic |
| min_pulse_ui (0x0086) | at least 0.5 | 0.962 | 0.941 | 0.969 | 0.949 | 0.924 | 0.959 |
| edge_pp dm / dmb / dp / dpb (UI), 0x0086 | at most 0.05 | 0.038 / 0.054 / 0.037 / 0.054 | 0.059 / 0.079 / 0.051 / 0.079 | 0.031 / 0.039 / 0.025 / 0.039 | 0.051 / 0.061 / 0.044 / 0.061 | 0.076 / 0.090 / 0.060 / 0.088 | 0.041 / 0.045 / 0.030 / 0.045 |
| edge_pp dm / dmb / dp / dpb (UI), 0x0F0F | at most 0.05 | 0.014 / 0.014 / 0.013 / 0.016 | 0.020 / 0.020 / 0.023 / 0.027 | 0.008 / 0.008 / 0.011 / 0.014 | 0.010 / 0.010 / 0.013 / 0.016 | 0.012 / 0.012 / 0.023 / 0.028 | 0.003 / 0.003 / 0.013 / 0.015 |
| skew_dm_ps, skew_dp_ps, 0x0086 | under 10 | 6.8, 7.2 | 11.4, 11.9 | 5.8, 6.1 | 6.9, 7.2 | 11.8, 12.1 | 6.4, 6.6 |
| skew_dm_ps, skew_dp_ps, 0x0F0F | under 10 | 6.0, 6.7 | 8.2, 11.1 | 3.3, 5.7 | 4.1, 6.7 | 5.1, 11.3 | 1.4, 6.2 |
| Window delay, repeated against fresh bit (ps) | within 5 | 0.7 | 1.0 | 0.5 | 0.7 | 0.9 | 0.5 |
| phase_err_max_ps | within 5 | 30.9 | 44.5 | 22.6 | 32.9 | 47.0 | 24.1 |
| energy_mux41_pj | at most 0.6 | 0.603 | 0.530 | 0.684 | 0.437 | 0.384 | 0.496 |
| energy_clkbuf_pj | | 0.646 | 0.571 | 0.731 | 0.619 | 0.547 | 0.699 |

| Figure | Goal | 11 tt | 11 ss_hot | 11 ff_cold | 12 tt | 12 ss_hot | 12 ff_cold |
|---|---|---|---|---|---|---|---|
| Netlist | | extracted | extracted | extracted | extracted | extracted | extracted |
| min_pulse_ui (0x0086) | at least 0.5 | 0.947 | 0.902 | 0.965 | 0.960 | 0.930 | 0.975 |
| edge_pp dm / dmb / dp / dpb (UI), 0x0086 | at most 0.05 | 0.041 / 0.053 / 0.031 / 0.032 | 0.061 / 0.098 / 0.039 / 0.046 | 0.029 / 0.035 / 0.019 / 0.016 | 0.034 / 0.040 / 0.012 / 0.026 | 0.053 / 0.070 / 0.013 / 0.043 | 0.025 / 0.025 / 0.008 / 0.013 |
| edge_pp dm / dmb / dp / dpb (UI), 0x0F0F | at most 0.05 | 0.026 / 0.028 / 0.011 / 0.014 | 0.035 / 0.045 / 0.010 / 0.017 | 0.014 / 0.016 / 0.001 / 0.006 | 0.018 / 0.008 / 0.014 / 0.001 | 0.027 / 0.016 / 0.015 / 0.003 | 0.008 / 0.001 / 0.005 / 0.004 |
| skew_dm_ps, skew_dp_ps, 0x0086 | under 10 | 13.2, 18.2 | 16.7, 26.3 | 7.8, 10.3 | 11.9, 6.6 | 15.1, 9.9 | 6.5, 2.1 |
| skew_dm_ps, skew_dp_ps, 0x0F0F | under 10 | 18.8, 15.4 | 26.7, 20.2 | 11.3, 8.7 | 8.2, 5.3 | 12.6, 6.0 | 3.9, 1.8 |
| Window delay, repeated against fresh bit (ps) | within 5 | 1.3 | 5.6 (dmb) | 1.0 | 0.7 | 1.7 | 0.5 |
| phase_err_max_ps | within 5 | 2.4 | 4.5 | 3.5 | 2.5 | 4.4 | 3.6 |
| energy_mux41_pj | at most 0.6 | 0.646 | 0.576 | 0.720 | 0.606 | 0.540 | 0.675 |
| energy_clkbuf_pj | | 0.713 | 0.633 | 0.802 | 0.712 | 0.632 | 0.801 |

Attempt 12 is the block in spice/tx_mux41.sp and layout/tx_mux41.py. The select no longer remembers the previous word: a window's delay changes by at most 1.7 ps with the bit of the previous word, against 20 to 45 ps with the clocked inverters. The shortest pulse at ss_hot went from 0.765 UI (attempt 9, extracted) to 0.930 UI, and the worst edge_pp from 0.297 to 0.070 UI.

On the schematic the remaining edge error was the phase error of the unbalanced tx_clkbuf: the 90 and 270 chains ran 22 to 48 ps late, and the windows that they open moved with them. With the phases balanced, the extracted block of attempt 12 meets edge_pp on dp and dpb at every corner and on dm and dmb at tt and ff_cold. At ss_hot dm and dmb miss it (0.053 and 0.070 UI), and the dm/dmb skew misses 10 ps at tt and ss_hot (11.9 and 15.1 ps), while dp/dpb stays under 10 ps at every corner. On dm and dmb the edges that window 0 opens come about 20 ps before those of the other windows at ss_hot (dm falls 139.7 ps after its place in window 0 and 161.7 ps in window 3), which the schematic does not show. The likely cause is the wiring over the dm band. The phase spines run over it to the top ports, and the rows of the dm half near the axis pass under ck0, ckb180, ck90 and ckb270 only, so the coupling differs from window to window. The dp band, which no phase spine crosses, meets both goals. This was not separated within the three attempts.

The window NANDs and the tree switch every period for every bit that is 1, whatever the previous word, so the select's energy follows the number of ones in each output and is not small. energy_mux41_pj meets 0.6 pJ/bit at ss_hot, is 0.606 at tt and misses at ff_cold (0.675). The clocked-inverter select used 0.26 to 0.34 pJ/bit on the extracted block of attempt 8.

## tx_clkdiv and tb_ser

The divider's delays were measured from the ck90 pin with a deck that holds tx_clkbuf, tx_clkdiv released from reset and tx_mux41 with static data. The old column is the netlist of attempt 9 (tx_clkdiv on ck90), the new one attempt 12 with the extracted tx_mux41 (tx_clkdiv on ckdiv), both on 21 December 2026.

| Delay from the ck90 pin (ps) | Old tt | Old ss_hot | Old ff_cold | New tt | New ss_hot | New ff_cold | Added at ss_hot |
|---|---|---|---|---|---|---|---|
| ck300 rising after ck90 rising | 229 | 320 | 172 | 214 | 292 | 163 | -28 |
| sclk rising after ck90 falling | 332 | 471 | 241 | 356 | 503 | 259 | +32 |

Both stay within the 50 ps that the divider may add at ss_hot. With its own clock, ck300 comes 9 to 28 ps earlier and sclk 17 to 32 ps later than with the divider on ck90.

bench/tb_ser.sp now also prints ck300_after_ck90_ps and sclk_after_ck90_ps. It was run on the extracted block of attempt 12 with a temporary configuration, build/ser.toml, which is signoff/tx_mux41.toml with one bench (name ser, deck bench/tb_ser.sp, cell tx_mux41, post `.venv/bin/python bench/ser_bits.py`), through `signoff sim build/ser.toml ser -j 3` on 21 December 2026.

| Figure (tb_ser, tx_mux41 extracted, attempt 12) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bits compared on dm and dp | 176 | 176 | 176 |
| Bit errors on dm and on dp | 0 and 0 | 0 and 0 | 0 and 0 |
| ck300 rising after ck90 rising (ps) | 232 | 316 | 177 |
| sclk rising after ck90 falling (ps) | 356 | 503 | 258 |
| Capture edge after sclk (ns) | 2.37 to 2.38 | 2.31 to 2.32 | 2.42 |
| q switching after ck180 (UI) | -0.30 to -0.08 | -0.04 to 0.27 | -0.47 to -0.34 |
| Retiming margin in tx_mux41 (UI) | 0.71 | 0.74 | 0.54 |
| Energy of tx_clkbuf with tx_clkdiv (pJ/bit) | 0.413 | 0.366 | 0.466 |
| Energy of tx_mux41 (pJ/bit) | 0.377 | 0.337 | 0.420 |

q stays within ck180 +/- 0.5 UI at every corner, with 0.03 UI to spare at ff_cold, where it switches earliest. The capture edge stays inside 2.2 to 2.53 ns after sclk. tb_ser sends PRBS7 into capacitive loads, and its energies are lower than tb_mux41's, where 0x0086 puts mostly ones on dmb and dpb.

## Window 0 on dm and dmb, attempts 13 to 15

On the extracted block of attempt 12 the edges that window 0 opens on dm and dmb came about 20 ps before those of the other windows at ss_hot. The cause was traced with the testbench above at ss_hot, on the schematic, on the extracted netlist and on two copies of it with one class of coupling removed. Each copy was simulated with the deck that `signoff sim` wrote for the extracted block, its `.include` pointed at the copy.

| Netlist, ss_hot | edge_pp dm / dmb / dp / dpb (UI), worst of the three sections | skew dm, dp (ps) | dm rising, window 0 / 1 / 2 / 3 (ps) |
|---|---|---|---|
| schematic | 0.014 / 0.011 / 0.014 / 0.013 | 4.0, 4.8 | 427 / 421 / 427 / 421 |
| extracted, attempt 12 | 0.089 / 0.077 / 0.048 / 0.051 | 21.3, 10.9 | 546 / 563 / 573 / 570 |
| extracted, phase spines to the dm band removed (1.36 fF) | 0.090 / 0.077 / 0.048 / 0.051 | 21.2, 10.9 | 545 / 562 / 573 / 570 |
| extracted, every pulse to the nets of the other windows removed (14.2 fF) | 0.090 / 0.081 / 0.049 / 0.057 | 26.3, 10.8 | 539 / 554 / 568 / 558 |

The last column is the mean delay, over the PRBS7 window, from the rising edge of the phase that opens the window (at the tx_mux41 pins) to a rising crossing of dm. The schematic holds every goal but the energy, so the error comes from the drawing. The phase spines carry almost no coupling to the dm band (0.31 fF from ck0 to dm at most), and removing it changes nothing. A 62 ns run of the same deck on the extracted netlist, writing the inner nodes as well, showed where window 0 gains its time. Each pulse rises 131 to 142 ps after its phase, but am0 falls 220 ps after ck0, while am1, am2 and am3 fall 238 to 245 ps after theirs. The window NAND of window 0 is 16 ps faster than the others.

| Window NAND output, attempt 12 | am0 | am1 | am2 | am3 |
|---|---|---|---|---|
| Wiring capacitance (fF) | 12.1 | 16.1 | 13.8 | 13.5 |
| to its own tree output, which switches the other way (fF) | 0.60 | 2.02 | 2.63 | 1.99 |
| to the pulse that falls as the window opens (fF) | 2.26 (p3) | 0.09 | 0.08 | 0.08 |

am0 lay on the first row above the pulse rows, 0.82 um from p3, which falls as window 0 opens and so pulls am0 down with it. It was also the lightest of the four and had the least coupling to its tree output. Removing the coupling to p3 alone leaves am0 the lightest, which is why the fourth run still shows window 0 early. The dm row lay beside p3 as well (0.98 fF to dm against 0.16 fF to dmb), which added to the dm/dmb skew. The layout therefore had to give the four window outputs the same loads, keep the pulses off the select rows, and keep dm and dmb alike.

| Attempt | Change in layout/tx_mux41.py |
|---|---|
| 13 | grounded Metal3 shields midway between the pulse rows and outside them in both select bands, and the phase ports moved from the top edge to Metal5 wires across the pulse band, so no phase spine runs over a select band |
| 14 | as 13, with each tree NAND between its two window NANDs and the NOR between the trees, 1 um instead of 0.5 um after each window NAND and tree NAND device, the tree outputs, um, umb, dm and dmb on rows of their own outside the others, and every true bit's spine kept on the left |
| 15 | as 14, with the Metal5 phase port wires ending 18 um past the pulse band instead of at the block's edges, which keeps every phase within 0.4 fF of its load in attempt 12 |

Each trial was drawn into a run folder, checked with a copy of signoff/tx_mux41.toml whose layout key named the trial GDS, and simulated with `signoff sim COPY mux41 --corner C` on the extracted block. While the attempts ran, the testbench gained 20 fF route loads on the eight phases and the tx_clkbuf of the working copy changed, so attempts 13 to 15 were all run with a copy of this testbench that includes spice/tx_clkbuf.sp as committed before that change (with the route loads). Attempt 12 on the same copy was not run, and its row below is the run of the trace above.

| Figure, extracted | Goal | 12 ss_hot | 13 tt | 13 ss_hot | 13 ff_cold | 14 tt | 14 ss_hot | 14 ff_cold | 15 tt | 15 ss_hot | 15 ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| min_pulse_ui (0x0086) | at least 0.5 | 0.934 | 0.976 | 0.964 | 0.987 | 0.985 | 0.981 | 0.991 | 0.986 | 0.982 | 0.992 |
| edge_pp dm / dmb / dp / dpb, words (UI) | at most 0.05 | 0.049 / 0.066 / 0.016 / 0.043 | 0.033 / 0.022 / 0.041 / 0.036 | 0.042 / 0.036 / 0.059 / 0.055 | 0.019 / 0.015 / 0.032 / 0.019 | 0.025 / 0.023 / 0.022 / 0.035 | 0.026 / 0.021 / 0.034 / 0.047 | 0.014 / 0.016 / 0.018 / 0.019 | 0.024 / 0.022 / 0.021 / 0.034 | 0.024 / 0.021 / 0.032 / 0.046 | 0.013 / 0.015 / 0.017 / 0.018 |
| edge_pp dm / dmb / dp / dpb, PRBS7 (UI) | at most 0.05 | 0.089 / 0.077 / 0.048 / 0.051 | 0.051 / 0.057 / 0.045 / 0.055 | 0.073 / 0.088 / 0.071 / 0.078 | 0.037 / 0.040 / 0.033 / 0.036 | 0.057 / 0.046 / 0.050 / 0.052 | 0.077 / 0.065 / 0.068 / 0.069 | 0.035 / 0.028 / 0.030 / 0.032 | 0.056 / 0.045 / 0.049 / 0.051 | 0.075 / 0.063 / 0.066 / 0.067 | 0.034 / 0.027 / 0.029 / 0.031 |
| skew dm, dp, worst of the sections (ps) | under 10 | 21.3, 10.9 | 16.9, 9.8 | 22.9, 15.1 | 10.2, 5.8 | 8.7, 6.9 | 10.9, 10.7 | 4.7, 3.4 | 8.8, 6.9 | 11.1, 10.7 | 4.8, 3.5 |
| energy_mux41_pj, 0x0086 / PRBS7 | at most 0.6 | 0.540 / 0.687 | 0.631 / 0.801 | 0.563 / 0.713 | 0.704 / 0.894 | 0.624 / 0.814 | 0.557 / 0.725 | 0.697 / 0.908 | 0.624 / 0.814 | 0.557 / 0.725 | 0.697 / 0.908 |
| phase_err_max_ps | within 5 | 3.7 | 5.3 | 8.7 | 3.7 | 5.4 | 8.8 | 3.8 | 5.1 | 8.3 | 3.6 |

The words columns give the worse of 0x0086 and 0x0F0F. Attempt 13 took the pulse coupling off am0 and dm, but the shields loaded every pulse by 12 to 17 fF and left the window outputs as uneven as before (13.1, 17.0, 15.0 and 14.6 fF), so the skew stayed at 17 to 23 ps at tt and ss_hot. Attempt 14 brought the four window outputs to 10.0, 11.1, 9.2 and 8.4 fF, with 0.66 to 1.99 fF to their tree outputs, and it made dm and dmb, um and umb, and the tree outputs of the two halves equal within 0.8 fF. The dm/dmb skew at ss_hot fell from 21.3 to 10.9 ps, and every word meets 0.05 UI at every corner. Window 0 is no longer early: at ss_hot the rising edges of dm come 585, 577, 594 and 578 ps after the edges that open windows 0 to 3.

What is left of the spread has two parts. The 20 fF route loads on the phases, which tx_clkbuf was not balanced for, bring ck90, ck270 and their complements 2 to 9 ps early at ss_hot, and the windows that they open or close move with them. Window 2 still comes about 10 ps late after its phase error is taken out, and within each window PRBS7 moves an edge by up to 27 ps (window 3, rising, at ss_hot), which the words do not show. Attempt 15 changed nothing measurable against 14, because the phase errors come from the route loads and not from the block. It was kept, so that the phases carry the loads on which tx_clkbuf was balanced.

## Still open

The block's row holds at every corner on the extracted block of attempt 15 (0.982 UI at ss_hot in the table above, 0.968 UI in the sign-off run below). Of tx_mux41's own goals, on the worse of the words and PRBS7, edge_pp is met at ff_cold only (0.056 UI at tt and 0.075 UI at ss_hot, on dm with PRBS7), the complement skew is met at tt and ff_cold and missed by 1.1 ps at ss_hot (at tt and ss_hot in the sign-off run below, with the drawn tx_clkbuf), and the energy is missed at every corner on PRBS7 (0.814, 0.725 and 0.908 pJ/bit), which switches twice as often as 0x0086 (64 changes in 127 bits against 4 in 16). The words alone meet edge_pp everywhere. The next steps are tx_clkbuf balanced for the route loads, then the late window 2 and the pattern dependence within a window, which the drawing brings (the schematic's spread over PRBS7 is 0.014 UI), and the energy, which sizing of the select must bring down.

The configuration signoff/tx_mux41.toml now also extracts the drawn tx_clkbuf. Its sign-off run on attempt 15 (`signoff run signoff/tx_mux41.toml -j 3`, 22 December 2026, SIGNOFF PASS, 705 s of wall time for the three corners side by side) gives the figures below, on the worse of the words and PRBS7.

| Figure, tx_mux41 and tx_clkbuf extracted | Goal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| min_pulse_ui (row) | at least 0.5 | 0.986 | 0.968 | 0.994 |
| edge_pp dm / dmb / dp / dpb, words (UI) | at most 0.05 | 0.029 / 0.028 / 0.013 / 0.034 | 0.043 / 0.042 / 0.020 / 0.060 | 0.017 / 0.016 / 0.009 / 0.017 |
| edge_pp dm / dmb / dp / dpb, PRBS7 (UI) | at most 0.05 | 0.056 / 0.045 / 0.049 / 0.051 | 0.087 / 0.077 / 0.080 / 0.080 | 0.032 / 0.024 / 0.027 / 0.028 |
| skew dm, dp (ps) | under 10 | 12.6, 10.8 | 19.1, 16.3 | 7.2, 6.0 |
| energy_mux41_pj, 0x0086 / PRBS7 | at most 0.6 | 0.625 / 0.815 | 0.558 / 0.727 | 0.697 / 0.909 |
| phase_err_max_ps | within 5 | 1.7 | 1.9 | 3.3 |

With the drawn tx_clkbuf the phases lie within 3.3 ps, but the skew at tt and ss_hot is larger than with the schematic tx_clkbuf of the table above, so the complement phases of the drawn buffer still move the complement outputs apart. An earlier sign-off run of attempt 15, before tx_clkbuf was drawn into this configuration and with a schematic tx_clkbuf that was then being rebalanced, gave phase errors of 33.9, 48.7 and 24.6 ps.

### Crossed corners

The testbench was run at three of the four crossed corners with the drawing of attempt 15 (crossed/tahven_crossed.toml now gives tx_mux41 its layout key, as the lane's configuration does), one corner at a time with `signoff sim -j 1 --out DIR crossed/tahven_crossed.toml mux41 --corner C`, with the schematic tx_clkbuf of that earlier run. The operating point converges at ss_cold with the phases started in quadrature, and the row holds at every crossing. Every other figure is a goal, and each one is missed at these crossings, mostly through the phase errors of that tx_clkbuf.

| Figure, extracted tx_mux41 | ss_cold | ff_hot | ss_bcs |
|---|---|---|---|
| min_pulse_ui (0x0086, row, at least 0.5) | 0.896 | 0.937 | 0.901 |
| edge_pp dm / dmb / dp / dpb, worst of the sections (UI) | 0.169 / 0.131 / 0.122 / 0.135 | 0.084 / 0.082 / 0.074 / 0.075 | 0.149 / 0.126 / 0.123 / 0.129 |
| skew dm, dp (ps) | 17.3, 16.9 | 10.1, 11.4 | 14.7, 12.8 |
| energy_mux41_pj, 0x0086 / PRBS7 | 0.552 / 0.717 | 0.578 / 0.753 | 0.558 / 0.725 |
| phase_err_max_ps | 48.2 | 30.8 | 48.7 |

ss_bcs gives exactly the ss_hot figures of that earlier run. ff_wcs was not run.

## In the lane, pulse select

Every lane row is met at every corner with the extracted block of attempt 12, together with the 10u leg switch and the calibration that decides 1.5 word clocks after each code step (`.ci/run` on a clean clone of commit efdd4e2, 2026-12-21, 254 bits each). The attempt 9 figures are from the CI run of commit 8909a6d.

| Lane figure | Attempt 9 (tt / ss_hot / ff_cold) | Attempt 12 (tt / ss_hot / ff_cold) |
|---|---|---|
| Long eye height | 76.9 / 52.8 / 79.2 mV | 76.4 / 76.0 / 78.0 mV |
| Long eye width | 0.74 / 0.64 / 0.75 UI | 0.76 / 0.74 / 0.77 UI |
| Short eye height | 141.0 / 132.2 / 144.0 mV | 142.7 / 140.8 / 144.5 mV |
| Short eye width | 0.85 / 0.66 / 0.89 UI | 0.93 / 0.90 / 0.94 UI |
| Bit errors, long and short | 0 and 0 at each corner | 0 and 0 at each corner |
| Long lane energy | 5.20 / 4.72 / 5.69 pJ/bit | 5.78 / 5.28 / 6.33 pJ/bit |
| Model against the lane, long channel | 26.4 % at ss_hot (first period, compare bench) | 3.3 / 2.2 / 1.1 % |

The long eye at ss_hot gains 23 mV and now equals the other corners', so the select no longer sets the slow corner. The energy rises by 0.55 to 0.64 pJ/bit, from the larger select and clock chains and from the wider leg switch, whose gates load the pre-drivers more.

## The clocked-inverter select, attempts 0 to 9

Until attempt 10 the select was the following. Each of the four outputs (dm, dmb, dp, dpb) has its own 4:1 select of four clocked inverters, so that the complement pairs go through identical paths. The clocked inverter of window k conducts while ck k is high and ck k+1 is low, with the clock devices next to the output node and the data device at the rail. Two inverters then drive each output, and weak cross-coupled pairs tie dm to dmb and dp to dpb. The sections below are the record of that design, and the netlists that they name as current were current then.

### Clock tree

In the attempt 3 runs of tb_mux41 (schematic, 20 December 2026), the rising edges of all eight clock nets lie within 3 ps of each other at tt and 4.4 ps at ss_hot, and the falling edges within 6 and 9 ps. In attempt 0 at ss_hot, ck270 and ckb90 came 12 to 16 ps and ck90 and ckb270 27 to 39 ps after ck0. Each chain of tx_clkbuf is now scaled to the gate load of its two nets, so that every stage works at the same fanout. The 270 chain, which drives ck90 and ckb270, is the largest because ck90 also carries tx_clkdiv.

tx_clkdiv is unchanged. A light input inverter with a second inverter to rebuild ck for the flops was tried on the clock path, and it moved ck300 from 245 to 362 ps after the ck90 rising edge at tt, and sclk from 417 to 530 ps after the ck90 falling edge. That adds 0.28 UI to the path that launches q into the retiming of tx_mux41, which must keep at least 0.3 UI of margin, so the divider keeps its direct clock and the ck90 driver carries its load instead. With the rescaled tx_clkbuf of attempt 1 the divider measures 243 ps to ck300 and 416 ps to sclk at tt, and it still divides by 2 (ck300 at 3.33 ns) and by 4 (wclk at 6.67 ns). These figures come from a clock-path deck with tx_clkbuf, tx_clkdiv released from reset and tx_mux41 with static data (schematic, tt, 20 December 2026).

### Attempts

Every attempt was run with `signoff sim signoff/tx_mux41.toml mux41 --schematic --corner C` at tt, ss_hot and ff_cold on 20 December 2026, on the schematic. Attempt 0 is the netlist as it stood, measured on the new testbench.

| Attempt | Change |
|---|---|
| 0 | none, route capacitors moved out of tx_mux41 into the testbench |
| 1 | select PMOS 3u to 4.5u, first buffer NMOS 1.5u to 2.5u, tx_clkbuf chains scaled to their loads |
| 2 | as 1, but select NMOS 1.5u to 2.25u, first buffer NMOS back to 1.5u, tx_clkbuf rescaled for the new clock load |
| 3 | as 2, with the first buffer NMOS at 2.5u |

| Figure | Limit | 0 tt | 0 ss_hot | 0 ff_cold | 1 tt | 1 ss_hot | 1 ff_cold | 2 tt | 2 ss_hot | 2 ff_cold | 3 tt | 3 ss_hot | 3 ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| min_pulse_ui | at least 0.5 | 0.853 | 0.733 | 0.908 | 0.784 | 0.628 | 0.836 | 0.872 | 0.786 | 0.918 | 0.887 | 0.827 | 0.909 |
| edge_pp_dm_ui | at most 0.05 | 0.147 | 0.267 | 0.092 | 0.046 | 0.045 | 0.049 | 0.108 | 0.169 | 0.068 | 0.058 | 0.101 | 0.030 |
| edge_pp_dmb_ui | at most 0.05 | 0.091 | 0.162 | 0.071 | 0.172 | 0.276 | 0.134 | 0.039 | 0.052 | 0.036 | 0.088 | 0.122 | 0.072 |
| edge_pp_dp_ui | at most 0.05 | 0.135 | 0.190 | 0.089 | 0.020 | 0.091 | 0.021 | 0.144 | 0.236 | 0.093 | 0.094 | 0.169 | 0.055 |
| edge_pp_dpb_ui | at most 0.05 | 0.074 | 0.096 | 0.065 | 0.228 | 0.390 | 0.173 | 0.075 | 0.120 | 0.063 | 0.124 | 0.190 | 0.099 |
| skew_dm_ps | under 10 | 22.4 | 33.5 | 13.0 | 47.4 | 63.9 | 39.6 | 15.4 | 27.0 | 7.9 | 8.6 | 9.0 | 10.5 |
| skew_dp_ps | under 10 | 14.2 | 23.3 | 6.7 | 54.8 | 72.9 | 46.4 | 15.2 | 27.3 | 7.6 | 9.7 | 9.9 | 12.1 |
| energy_mux41_pj | at most 0.6 | 0.186 | 0.162 | 0.211 | 0.213 | 0.186 | 0.244 | 0.204 | 0.178 | 0.231 | 0.205 | 0.179 | 0.234 |
| energy_clkbuf_pj | | 0.289 | 0.255 | 0.328 | 0.342 | 0.301 | 0.388 | 0.364 | 0.320 | 0.413 | 0.364 | 0.320 | 0.413 |

energy_clkbuf_pj includes tx_clkdiv held in reset and is an upper bound of the clock share of tx_mux41. In attempt 1, min_pulse_dm_ui printed exactly 1 because the search started at 1 UI and no pulse on dm was shorter. The search now starts at 1000 UI, and the row figure min_pulse_ui was never affected.

### Data-dependent delay of the select

With the clocks aligned, the remaining error depends on the data. A select node switches 20 to 45 ps later when its window carries a bit that differs from the same window one word earlier, in both directions (tb_mux41 waveforms of attempt 2, tt and ss_hot). The waveforms fit the following cause, which the off half of the window's own clocked inverter sets up. In its window, both clock devices of that half conduct and only the data device at the rail is off, so its two internal nodes are connected to the select node. They still hold the level of the previous word's bit and dump that charge on the select node as it switches. Wider devices in the stack add drive and stored charge in the same proportion, so sizing can only share the delay between the rising and the falling edge, and with the word 0x0086 every rising edge of dm has a fresh bit and every falling edge a repeated one.

The first buffer was therefore given a lower threshold in attempt 3, which moves the slower rising select edge forward and shares the error between the two polarities. That met the skew at tt and ss_hot and cut the worst edge_pp from 0.144 to 0.124 UI at tt and from 0.236 to 0.190 UI at ss_hot, against attempt 2. The netlist of attempt 3 was then the one in spice/tx_mux41.sp and spice/tx_clkbuf.sp.

### On the extracted block

The first drawing of attempt 3 failed its row at ss_hot. dp and dpb crossed 12 times instead of 20, so the post stream lost a bit in every word, while tt and ff_cold passed (tb_mux41 on the extracted block, 20 December 2026). The extraction adds 62 to 79 fF of shielded wiring to each clock phase and 20 to 42 fF to each flop output, because the flops sit in their own bands and their outputs cross the select bands on Metal3 rows. Two paths then ran out of time at ss_hot. The copy flops c3 and c1 take y3 and y1 two UI after they are launched, and their master output arrived about 5 ps after the capturing edge. The select node of a post window then rose 240 to 260 ps after its window opened, so a one-UI pulse was about 0.6 UI wide at sp and died in the output stage.

Each attempt below was run with `signoff sim signoff/tx_mux41.toml mux41` on the extracted block (20 December 2026). The layout script takes its widths from the netlist, so every attempt was redrawn and passed DRC and LVS before it ran.

| Attempt | Change | min_pulse_ui, extracted (tt / ss_hot / ff_cold) |
|---|---|---|
| 3 | as above | 0.80 / dp lost a bit / 0.88 |
| 4 | flop slave inverter 2.5u/5u, slave input 3u/1.5u, master inverter 0.75u/1.5u | 0.83 / dp lost a bit / 0.89 |
| 5 | flop master input 2u/1u, master inverter 1.5u/3u, slave input 5u/2.5u, the 90 and 270 chains of tx_clkbuf scaled for the larger flops | 0.81 / dp lost a bit / 0.87 |
| 6 | attempt 5 with the data device next to the select node and the clock devices at the rail, first buffer NMOS 1.5u | 0.85 / dm and dp lost bits / 0.93 |
| 7 | attempt 5 with every stage of tx_clkbuf 1.6 times wider | 0.85 / 0.458 / 0.89 |
| 8 | attempt 5 with every stage of tx_clkbuf 2.2 times wider | 0.855 / 0.536 / 0.894 |

Attempt 5 made the copy flops capture with about 360 ps to spare at ss_hot, but the post window was still too short. Attempt 6 removed the data-dependent charge on the schematic at ff_cold (edge_pp 0.027 to 0.052 UI) but raised the skew at ss_hot to 45 ps on the schematic and lost bits on dm too on the extracted block, so it was reverted. Faster clock edges gave the windows back their width. Attempt 8 was then the netlist in spice/tx_mux41.sp and spice/tx_clkbuf.sp, and it met the row at every corner on the extracted block.

| Figure, attempt 8, extracted | tt | ss_hot | ff_cold | Goal |
|---|---|---|---|---|
| min_pulse_ui | 0.855 | 0.536 | 0.894 | at least 0.5 (row) |
| edge_pp dm / dmb / dp / dpb (UI) | 0.058 / 0.145 / 0.061 / 0.145 | 0.260 / 0.413 / 0.234 / 0.464 | 0.014 / 0.114 / 0.029 / 0.106 | at most 0.05 |
| skew_dm_ps, skew_dp_ps | 31.8, 27.9 | not paired (dmb glitches), 53.6 | 29.1, 26.4 | under 10 |
| energy_mux41_pj, energy_clkbuf_pj | 0.304, 0.799 | 0.264, 0.709 | 0.343, 0.899 | |

At ss_hot skew_dm_ps printed 3860 ps, because an extra pair of crossings on dmb shifted the pairing of dm and dmb crossings. The wider clock chains cost about 0.4 pJ/bit more than attempt 3.

### The floor plan, attempt 9

To find where the extracted wiring costs the pulse its width, the extracted netlist of attempt 8 was simulated as a schematic with one class of wiring capacitance removed at a time (`signoff sim` of the mux41 bench at ss_hot, copies of the project, 20 December 2026). With all of it, the shortest pulse was 0.536 UI, the row's own figure.

| Wiring removed | min_pulse_ui at ss_hot |
|---|---|
| none | 0.536 |
| phase to ground and shields | 0.650 |
| the four select nodes (sm, smb, sp, spb) | 0.816 |
| the retimed bits (x, y, z, w) | 0.752 |
| the buffer nodes and outputs (um..upb, dm..dpb) | 0.772 |
| the flops' inner nodes | 0.536 |

The select nodes weigh most: each carried about 29 fF of wiring against about 35 fF of its own devices. The retimed bits and the outputs come next. All three were long because of the floor plan. The flop bands sat above both select bands, so every retimed bit ran down over the dm band to the dp band. Each select band carried 33 clock rows (eight phases, each between two shield rows), which every stub of a select node had to cross.

Attempt 9 keeps the netlist of attempt 8 and draws it again:

- The flop bands sit between the dm and dp select bands, so no retimed bit crosses a select band.
- The shields are gone. The phases run one empty row apart in a select band, and three apart in a flop band, which carries only its own two phases and none that drive nothing.
- The phases lie in the order ck0, ckb180, ck90, ckb270, ck180, ckb0, ck270, ckb90, on the spines and in the rows. Each phase lies beside the phase of the same waveform and one a quarter period away, never beside its complement. A first drawing with complements side by side (9a) gave the same pulse but 33 to 57 ps of skew at ss_hot.

The block went from 118.96 x 93.26 um to 118.96 x 63.26 um, and its wiring from 1203 to 778 fF. Each select node now carries about 22 fF, each retimed bit 13 to 35 fF, and each phase 40 to 62 fF, about 15 fF of it to the phase of the same waveform beside it.

| Figure, extracted (`signoff run signoff/tx_mux41.toml`; attempt 9 on the layout of commit cb967be) | 8 tt | 8 ss_hot | 8 ff_cold | 9a tt | 9a ss_hot | 9a ff_cold | 9 tt | 9 ss_hot | 9 ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| min_pulse_ui | 0.855 | 0.536 | 0.894 | 0.885 | 0.776 | 0.908 | 0.883 | 0.765 | 0.910 |
| edge_pp dm / dmb / dp / dpb (UI) | 0.058 / 0.145 / 0.061 / 0.145 | 0.260 / 0.413 / 0.234 / 0.464 | 0.014 / 0.114 / 0.029 / 0.106 | 0.058 / 0.145 / 0.068 / 0.132 | 0.169 / 0.295 / 0.112 / 0.224 | 0.023 / 0.112 / 0.035 / 0.106 | 0.069 / 0.153 / 0.070 / 0.125 | 0.178 / 0.297 / 0.110 / 0.194 | 0.027 / 0.118 / 0.036 / 0.101 |
| skew_dm_ps, skew_dp_ps | 31.8, 27.9 | not paired, 53.6 | 29.1, 26.4 | 33.9, 28.4 | 57.0, 44.4 | 29.7, 25.6 | 27.3, 23.0 | 38.1, 32.8 | 25.2, 22.0 |
| energy_clkbuf_pj | 0.799 | 0.709 | 0.899 | 0.801 | 0.711 | 0.901 | 0.697 | 0.617 | 0.786 |

Attempt 9 gives the select back most of the width that the schematic has (0.765 against about 0.83 UI at ss_hot) and takes 0.1 pJ/bit off the clock buffers. The complement outputs (dmb, dpb) keep about twice the edge error of dm and dp at every corner. They take the retimed bit after the flop's slave inverter (y), which settles one inverter later before its window opens, so the charge left in the select stack from the previous word is larger there.

### Where attempt 9 stopped

The shortest pulse meets its row at every corner on the extracted block of attempt 9, with 0.265 UI to spare at ss_hot. The edge placement and the skew goals are missed at every corner. The best figures on the schematic are those of attempt 3 in the first table, and on the extracted block those of attempt 9 above.

Sizing cannot close the rest, for the reason found here: the select node's delay depends on the data of the previous word (the section above), and more on the complement outputs. The next step is the topology of attempt 6 (data device at the select node), with tx_clkbuf resized for it and each complement select fed from a retimed bit that settles as early as the true one.

### In the lane

The extracted block of attempt 8 was put into the lane benches first (`signoff sim signoff/tahven.toml lane_long` and `lane_short` at ss_hot with tx_mux41's layout key, 20 December 2026). The long lane gave 23.4 mV, 0.50 UI and 8 errors in 254 bits, and the short lane 30.8 mV, 0.36 UI and 7 errors. The eye plots showed isolated bits that never completed their swing, as the 0.536 UI pulse of the block's own row predicted.

The extracted block of attempt 9 passes every lane row at every corner (`signoff sim` of lane_long and lane_short at each corner, with the layout key, on commit cb967be, 20 December 2026, 254 bits each).

| Lane figure | Schematic (tt / ss_hot / ff_cold) | Extracted, attempt 9 (tt / ss_hot / ff_cold) | Change |
|---|---|---|---|
| Long eye height | 77.1 / 67.2 / 78.5 mV | 76.9 / 52.8 / 79.2 mV | -0.2 / -14.4 / +0.7 mV |
| Long eye width | 0.73 / 0.71 / 0.75 UI | 0.74 / 0.64 / 0.75 UI | +0.01 / -0.07 / 0 UI |
| Short eye height | 142.6 / 137.8 / 144.9 mV | 141.0 / 132.2 / 144.0 mV | -1.6 / -5.6 / -0.9 mV |
| Short eye width | 0.87 / 0.78 / 0.90 UI | 0.85 / 0.66 / 0.89 UI | -0.02 / -0.12 / -0.01 UI |
| Bit errors, long and short | 0 and 0 at each corner | 0 and 0 at each corner | |
| Long lane energy | 5.04 / 4.57 / 5.52 pJ/bit | 5.20 / 4.72 / 5.69 pJ/bit | +0.16 / +0.15 / +0.17 pJ/bit |

The schematic figures are from the CI run of commit 5c475c1, with the long lane at ss_hot from `signoff sim` of commit acba159. The extraction costs the eye mostly at ss_hot, where the select windows are slowest. The energy rises by the wiring that the clock buffers and the select stages charge. The model bench on the same extracted block (`signoff sim` at each corner, commit cb967be) keeps LONG_K = 13 as the best code at all three corners: 54.5 mV at ss_hot, against 54.0 mV at k = 14 and 52.4 mV at k = 15.
