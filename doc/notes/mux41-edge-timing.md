# tx_mux41 edge timing

tx_mux41 retimes q0 and q1 on the ck270 rising edge and q2 and q3 on the ck90 rising edge with master-slave flops, and copies q3 again on ck270 and q1 again on ck90 for the post windows 0 and 2. Each of the four outputs (dm, dmb, dp, dpb) has its own 4:1 select of four clocked inverters, so that the complement pairs go through identical paths. The clocked inverter of window k conducts while ck k is high and ck k+1 is low, with the clock devices next to the output node and the data device at the rail. Two inverters then drive each output, and weak cross-coupled pairs tie dm to dmb and dp to dpb.

The budget is a duty-cycle and phase-spacing error (edge_pp) of at most 0.05 UI peak to peak on each output and a complement skew under 10 ps, at every corner, with tx_clkbuf and tx_clkdiv as the clock source and the pre-drivers as the load. The block's own sign-off row is the shortest pulse on any output with the word 0x0086 repeated, at least 0.5 UI.

## Testbench

bench/tb_mux41.sp feeds tx_clkbuf from four bench phases behind 100 ohm with 50 ps edges, holds tx_clkdiv in reset as the load on ck90, and repeats the word 0x0086. Each output drives a 20 fF route and then the two tx_predrv instances of the lane (side p takes dm dmb dp dpb, side n takes dmb dm dpb dp), each loaded by its own tx_drv. hs_en is high and the leg bits hold the long profile at code 48 with k = 13 (main 34, post 14, on the pull-up and the pull-down). Vs is a 0.4 V source behind 1 ohm, and the pads carry 200 fF each and 100 ohm between them.

| Figure | Meaning |
|---|---|
| min_pulse_{dm,dmb,dp,dpb}_ui | Shortest interval between two crossings of that output, over 20 crossings after 10 ns |
| min_pulse_ui | The shortest of the four, the row of signoff/tx_mux41.toml |
| edge_pp_{dm,dmb,dp,dpb}_ui | Peak-to-peak error of the crossings against a 1 UI grid started at the first crossing |
| skew_dm_ps, skew_dp_ps | Largest time between matching crossings of dm and dmb, and of dp and dpb |
| energy_mux41_pj, energy_clkbuf_pj | Charge from each block's supply over five words, times its supply, per bit |

An output with fewer than 20 crossings prints min_pulse 0 and edge_pp 1, a short skew loop prints 1000 ps, and a supply integral that fails prints 1000 pJ, so that a failed measure never reads as a pass. The transient stops at 48 ns, after the last energy window. The pre-drivers draw from their own supply, which neither energy includes.

Run it with `signoff sim signoff/tx_mux41.toml mux41 --schematic --corner tt` until the layout exists. One corner takes about 6.5 CPU minutes.

## Clock tree

In the attempt 3 runs of tb_mux41 (schematic, 20 December 2026), the rising edges of all eight clock nets lie within 3 ps of each other at tt and 4.4 ps at ss_hot, and the falling edges within 6 and 9 ps. In attempt 0 at ss_hot, ck270 and ckb90 came 12 to 16 ps and ck90 and ckb270 27 to 39 ps after ck0. Each chain of tx_clkbuf is now scaled to the gate load of its two nets, so that every stage works at the same fanout. The 270 chain, which drives ck90 and ckb270, is the largest because ck90 also carries tx_clkdiv.

tx_clkdiv is unchanged. A light input inverter with a second inverter to rebuild ck for the flops was tried on the clock path, and it moved ck300 from 245 to 362 ps after the ck90 rising edge at tt, and sclk from 417 to 530 ps after the ck90 falling edge. That adds 0.28 UI to the path that launches q into the retiming of tx_mux41, which must keep at least 0.3 UI of margin, so the divider keeps its direct clock and the ck90 driver carries its load instead. With the rescaled tx_clkbuf of attempt 1 the divider measures 243 ps to ck300 and 416 ps to sclk at tt, and it still divides by 2 (ck300 at 3.33 ns) and by 4 (wclk at 6.67 ns). These figures come from a clock-path deck with tx_clkbuf, tx_clkdiv released from reset and tx_mux41 with static data (schematic, tt, 20 December 2026).

## Attempts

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

## Data-dependent delay of the select

With the clocks aligned, the remaining error depends on the data. A select node switches 20 to 45 ps later when its window carries a bit that differs from the same window one word earlier, in both directions (tb_mux41 waveforms of attempt 2, tt and ss_hot). The waveforms fit the following cause, which the off half of the window's own clocked inverter sets up. In its window, both clock devices of that half conduct and only the data device at the rail is off, so its two internal nodes are connected to the select node. They still hold the level of the previous word's bit and dump that charge on the select node as it switches. Wider devices in the stack add drive and stored charge in the same proportion, so sizing can only share the delay between the rising and the falling edge, and with the word 0x0086 every rising edge of dm has a fresh bit and every falling edge a repeated one.

The first buffer was therefore given a lower threshold in attempt 3, which moves the slower rising select edge forward and shares the error between the two polarities. That met the skew at tt and ss_hot and cut the worst edge_pp from 0.144 to 0.124 UI at tt and from 0.236 to 0.190 UI at ss_hot, against attempt 2. The netlist of attempt 3 is the one in spice/tx_mux41.sp and spice/tx_clkbuf.sp.

## On the extracted block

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

Attempt 5 made the copy flops capture with about 360 ps to spare at ss_hot, but the post window was still too short. Attempt 6 removed the data-dependent charge on the schematic at ff_cold (edge_pp 0.027 to 0.052 UI) but raised the skew at ss_hot to 45 ps on the schematic and lost bits on dm too on the extracted block, so it was reverted. Faster clock edges gave the windows back their width. Attempt 8 is the netlist in spice/tx_mux41.sp and spice/tx_clkbuf.sp, and it meets the row at every corner on the extracted block.

| Figure, attempt 8, extracted | tt | ss_hot | ff_cold | Goal |
|---|---|---|---|---|
| min_pulse_ui | 0.855 | 0.536 | 0.894 | at least 0.5 (row) |
| edge_pp dm / dmb / dp / dpb (UI) | 0.058 / 0.145 / 0.061 / 0.145 | 0.260 / 0.413 / 0.234 / 0.464 | 0.014 / 0.114 / 0.029 / 0.106 | at most 0.05 |
| skew_dm_ps, skew_dp_ps | 31.8, 27.9 | not paired (dmb glitches), 53.6 | 29.1, 26.4 | under 10 |
| energy_mux41_pj, energy_clkbuf_pj | 0.304, 0.799 | 0.264, 0.709 | 0.343, 0.899 | |

At ss_hot skew_dm_ps printed 3860 ps, because an extra pair of crossings on dmb shifted the pairing of dm and dmb crossings. The wider clock chains cost about 0.4 pJ/bit more than attempt 3.

## The floor plan, attempt 9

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

## Still open

The shortest pulse meets its row at every corner on the extracted block of attempt 9, with 0.265 UI to spare at ss_hot. The edge placement and the skew goals are missed at every corner. The best figures on the schematic are those of attempt 3 in the first table, and on the extracted block those of attempt 9 above.

Sizing cannot close the rest, for the reason found here: the select node's delay depends on the data of the previous word (the section above), and more on the complement outputs. The next step is the topology of attempt 6 (data device at the select node), with tx_clkbuf resized for it and each complement select fed from a retimed bit that settles as early as the true one.

## In the lane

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
