# Pre-driver and output stage

## Design

The pre-driver has 164 transistors a side. Each data input (dm, dmb, dp, dpb) goes through an AOI21 and one inverter onto a bus that runs along its groups, and every group then has a NAND2 of the bus and its code bit followed by an inverter that drives the leg gates. The code bit is static, so a group that is off holds its gate low and draws no gate charge, while its NAND2 still loads the bus as when it is on. The bus delay therefore does not depend on the code.

| Stage | Shared or per group | Size |
|---|---|---|
| AOI21 of data and hs_en, or park | shared, one per input | 0.88u NMOS in series and 1.93u PMOS (pull-up buses), 0.66u and 2.15u (pull-down buses), 3.9u park PMOS next to vdd |
| Bus inverter | shared | sized with its bus (36 to 82 fF), P/N 2.2 (pull-up buses) or 1.5 (pull-down buses) |
| NAND2 of bus and code bit | per group | a quarter of its inverter's input load, code device next to vss |
| Gate inverter | per group | a sixth (pull-up) or an eighth (pull-down) of its gate load, P/N 2.2 before the trim (2.17 to 2.47 after it) |

The pull-down buses take park as the AOI21's third input, so park high forces them on and the pull-down gates of every enabled group (main and post, the held pull-down code) turn on, whatever hs_en and data do. The pull-up buses use the same AOI21 with the park input tied off, so hs_en low holds every pull-up gate low. The four data inputs see the same first stage and load (25.5 fF with the 20 fF input route), because the AOI21's widths were moved between its PMOS and NMOS at a constant sum.

| hs_en | park | Pull-up gates | Pull-down gates |
|---|---|---|---|
| 1 | 0 | data and code | data and code |
| 0 | 1 | low | code (pads parked at 0 V) |
| 0 | 0 | low | low |

The gate load of each group is taken as its legs (8 fF a pull-up leg and 3.5 fF a pull-down leg at the 50 % point), the 20 um plus 4 um a leg route of tx_lane, the drawn tx_drv's gate wiring and a fixed 10 or 5 fF. The pull-up leg draws 11.5 fF of charge over a full swing and the pull-down leg 5.3 fF (one tx_drv, 32 legs stepped, tt), but most of it comes above the threshold, so the smaller figure at the crossing sets the delay. Each group's two edges were then trimmed in two passes on bench/tb_drv.sp at tt, from the delay of each gate against the largest group of its kind.

### Edge offset and common mode

Every gate inverter has a P/N ratio near 2.2, so each gate rises and falls in about the same time (89 and 79 ps on the largest main pull-up group, 118 and 116 ps on the largest post pull-down group, tt). The offset between the pull-up and pull-down gates is made in the pull-down buses' front stages instead. Their AOI21 has P/N 3.3 and their bus inverter P/N 1.5, so the bus rises late and falls early, and the group's NAND2 and inverter restore the edge. The pull-down gates then rise about 47 ps after the pull-up gates and fall 8 to 17 ps before them (bench/tb_drv.sp, tt).

This is the second way the offset was made. The first set it by the gate inverters' P/N ratios, 3.0 on the pull-ups and 1.5 on the pull-downs, so the pull-up gates rose in 82 ps and fell in 96 ps while the pull-down gates rose in 133 ps and fell in 92 ps. A wider offset of that kind evened the pad's rise and fall but raised the common mode, because with unequal gate edges the charge that the pull-up gate rising on one side couples into its pad no longer cancels that of the pull-up gate falling on the other.

| Pull-up P/N | Pull-down P/N | Pad rise / fall at tt (ps) | Ratio tt / ff_cold | Common mode at tt, k = 0 (mV pp) |
|---|---|---|---|---|
| 2.2 | 2.2 | 88.8 / 40.0 | 2.22 / 2.48 | 55.0 |
| 3.0 | 1.5 | 82.2 / 45.3 | 1.81 / 1.91 | 33.8 |
| 3.5 | 1.0 | 76.4 / 48.6 | 1.57 / 1.66 | 40.7 |
| 4.5 | 0.6 | 71.6 / 58.3 | 1.23 / 1.32 | 73.1 (whole PRBS7 period) |

These first-attempt figures come from bench/tb_drv_edge.sp and a two-side hand deck with the schematic tx_drv and 32 PRBS7 bits (hand runs in /work/runs/predrv on commit 9a7497c).

The front-stage skew was swept on the drv_cm bench of the sign-off configuration at tt, with the extracted tx_drv of commit 300ef18 and the gate inverters at P/N 2.2 before the trim (hand runs in /work/runs/predrv2). A skew factor s divides the AOI21's P/N and multiplies the bus inverter's on the pull-up buses, which makes the pull-up gates rise early and fall late. On the pull-down buses it works the other way round, so the pull-down gates rise late and fall early. The widths of each stage keep their sum. The first attempt's deck gives 31.0 mV (k = 0) and 30.0 mV (k = 13) on the same bench.

| Pull-up buses s | Pull-down buses s | Common mode, k = 0 / k = 13 (mV pp) |
|---|---|---|
| 0.9 | 0.9 | 57.2 / 52.2 |
| 1.0 | 1.0 | 45.6 / 42.5 |
| 1.07 | 1.07 | 38.1 / 36.3 |
| 1.15 | 1.15 | 36.1 / 35.4 |
| 1.3 | 1.3 | 48.1 / 43.7 |
| 1.5 | 1.5 | 65.5 / 59.3 |
| 2.0 | 2.0 | 87.9 / 83.0 |
| 1.2 | 1.0 | 40.7 / 39.5 |
| 1.3 | 1.0 | 41.1 / 40.8 |
| 1.3 | 0.9 | 43.0 / 42.2 |
| 1.5 | 0.9 | 42.5 / 42.5 |
| 1.15 | 1.4 | 37.3 / 34.1 |
| 1.0 | 1.3 | 26.1 / 24.9 |
| 1.0 | 1.3, groups trimmed | 26.0 / 25.6 (ss_hot 17.9 / 16.4, ff_cold 31.7 / 31.2) |
| 1.0 | 1.5, groups trimmed | 22.6 / 20.6 (ss_hot 21.6 / 19.8, ff_cold 27.9 / 26.0) |

The skew on the pull-down buses alone (s = 1.5) is kept, because it gives the lowest common mode at the worst corner. Any skew on the pull-up buses raised the common mode, and a symmetric skew of 2.0 moved the gates by 50 to 85 ps and slowed the differential pad edge from 56 to 129 ps. A skew of the pull-down buses beyond 1.5 was not tried.

## Benches

bench/tb_drv.sp runs both sides into 100 ohm across with the schematic tx_drv, a 1 ohm and 1 nF stand-in for the regulator at 400 mV and the 200 fF pads. It prints the figures below besides the delay of each gate.

| Figure | Meaning |
|---|---|
| gate_skew_mup_ps, gate_skew_mdn_ps, gate_skew_pup_ps, gate_skew_pdn_ps | spread of the data-to-gate delays of one kind on its bus at the rising data edge, with `_back` for the falling edge |
| gate_skew_kind_ps | the largest of the eight spreads, the figure of the 5 ps budget |
| gate_skew_ps, gate_skew_both_ps | spread over all 22 gates on one edge and on both edges, which now holds the edge offset as well |
| predrv_energy_pj_bit | both sides over 8 bits with 5 transitions on dm, code 48, k = 0 |
| predrv_energy_long_pj_bit | both sides over 14 bits in which dm toggles 7 times, codes 46/44 and k = 13 (main 33/31, post 13/13), Vs 400 mV |
| park_pad_mv, park_diff_mv | the larger pad voltage and the differential with hs_en low and park high, at codes 46/44 and k = 13 |
| park_pullup_gate_mv, off_gate_max_uv | the highest pull-up gate while parked, and the highest of all 44 gates with hs_en and park low |

bench/tb_drv_edge.sp prints rise_ps, fall_ps and edge_ratio (the larger edge over the smaller) beside edge_ui and pad_cap_ff.

## Results

The common mode and the pad edges come from the drv_cm and drv_edge benches of the sign-off configuration (`signoff sim -j 1 signoff/tahven.toml drv_cm --corner C` and `signoff sim -j 1 signoff/tx_drv.toml drv_edge --corner C`), which simulate the extracted tx_drv of commit 300ef18 with the schematic tx_predrv. The other figures come from bench/tb_drv.sp run by hand with the schematic tx_drv and the drawn tx_drv's gate wiring (16 to 73 fF a gate) added beside the bench's own routes. Every run is a hand run in /work/runs/predrv2 on the kept deck, and the first attempt's deck (commit 300ef18) was run on the same benches for comparison.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Transistors a side | 164 | | | at most 200 |
| drv_cm tx_cm_pp_mv, k = 0 (mV pp) | 22.6 | 21.6 | 27.9 | at most 20 |
| drv_cm tx_cm_pp_mv, k = 13 (mV pp) | 20.6 | 19.8 | 26.0 | at most 20 |
| drv_cm tx_cm_hf_mv, k = 0 (mV rms above 450 MHz) | 4.90 | 4.73 | 5.26 | |
| First attempt on drv_cm, k = 0 / k = 13 (mV pp) | 31.0 / 30.0 | 24.3 / 22.9 | 35.9 / 34.7 | |
| drv_edge rise_ps | 89.1 | 111.2 | 75.5 | |
| drv_edge fall_ps | 63.4 | 104.3 | 45.8 | |
| drv_edge edge_ratio | 1.41 | 1.07 | 1.65 | at most 1.5 |
| drv_edge edge_ui | 0.214 | 0.267 | 0.181 | at most 0.3 |
| gate_skew_kind_ps (hand runs in /work/runs/skew, Gate skew at the corners) | 2.5 | 4.5 | 4.4 | at most 5 |
| predrv_energy_long_pj_bit | 1.42 | 1.23 | 1.63 | goal 1.4 at tt |
| predrv_energy_pj_bit | 1.32 | 1.09 | 1.66 | |
| swing_k0_mvppd (100 ohm across, 48 legs) | 406.4 | 381.9 | 429.8 | |
| deemph_k15_db | 9.49 | 9.35 | 9.53 | |
| pad_edge_ps and pad_fall_edge_ps (differential, 20 to 80 %) | 65.4 | 99.3 | 49.2 | at most 125 |
| dm_load_ff | 25.5 | 25.2 | 25.8 | |
| park_pad_mv | 0.0009 | 0.0015 | 0.0002 | at most 5 |
| park_diff_mv | under 1e-10 | under 1e-10 | under 1e-10 | at most 2 |
| park_pulldown_gate_min_mv | 1200 | 1140 | 1260 | |
| off_gate_max_uv | 0.080 | 0.140 | 0.054 | under 1 |

On drv_edge the first attempt's deck rose in 87.4, 103.3 and 75.5 ps and fell in 49.9, 65.0 and 40.9 ps (tt, ss_hot, ff_cold), ratios of 1.75, 1.59 and 1.85. Its gate skew was 2.6, 8.0 and 5.5 ps (bench/tb_drv.sp, hand runs in /work/runs/predrv on commit 94ba71d).

The planted fault tests/faults/predrv_post_polarity.patch (post NAND2s on the wrong buses) was rewritten for this deck and applies to it. The model bench was not run on it again.

## Problems met

### Common mode over 20 mV

The common mode at the pads is 22.6 mV at tt, 21.6 mV at ss_hot and 27.9 mV at ff_cold (drv_cm, worse split), against 20 mV, after two ways of making the edge offset. The first (unequal gate edges, set by the gate inverters' P/N) reached 31.0, 24.3 and 35.9 mV on the same bench, and the second (even gate edges, the offset made in the pull-down buses' front stages) lowered tt by 8 mV, ff_cold by 8 mV and ss_hot by 3 mV (a smaller skew of the same kind reached 17.9 mV at ss_hot but 31.7 mV at ff_cold). On the first attempt's deck both pads rose together at the start of each transition and dipped after it (drv_cm at tt), and the cause is in the leg itself. The pull-up NMOS turns on late in its gate's rise and off early in its fall, and the gates of both sides couple into their pads through the switches, so a time offset alone does not make the two pads mirror each other. A delayed copy of each data input combined at the bus front (an OR on the pull-up buses and an AND on the pull-down buses) would make the same kind of offset and was not tried.

### Pad edge ratio over 1.5

The pad rises 1.41 times slower than it falls at tt and 1.07 times at ss_hot, which meet the budget, but 1.65 times at ff_cold (drv_edge). The first attempt's deck gave 1.75, 1.59 and 1.85 on the same bench. Its wider gate P/N offsets met the ratio but raised the common mode to 73 mV.

### Gate skew at the corners

The gates of one kind now cross within 2.5 ps of each other at tt, 4.5 ps at ss_hot and 4.4 ps at ff_cold (gate_skew_kind_ps of bench/tb_drv.sp with the drawn gate wiring, hand runs in /work/runs/skew on the widths of commit c1a3e5d). The first trim, made at tt only, gave 3.9, 9.4 and 4.3 ps, the most on the post pull-up gates' fall at ss_hot.

Against the largest group of its kind, each of the two smallest groups was 2 to 6 ps slower at ss_hot than at tt and 1 to 5 ps faster at ff_cold. A small group's load is mostly its route and the drawn gate wiring, which do not change with the corner. Most of a large group's load is the legs' gate charge below the 50 % point, which shrinks at ss_hot and grows at ff_cold, so the large groups gain on the small ones at ss_hot and lose at ff_cold. Every width in a group moves its delay by nearly the same proportion at the three corners (1.32 to 1.51 times the change at tt at ss_hot and 0.67 to 0.77 times at ff_cold), so the widths can set each group's offset but hardly its slope over the corners.

The kept widths therefore center each group between ss_hot and ff_cold instead of matching it at tt. Each group's delay against the largest group of its kind was measured at the three corners, as it stood and with the gate-inverter PMOS, the gate-inverter NMOS, the NAND2 PMOS pair or the NAND2 NMOS pair of every group 15 % wider (25 % in the first pass), and a linear program chose the widths with the smallest spread at the worst corner. A NAND2 of the smallest groups moves its delay by about 1 ps for each 5 nm of width, so the finer passes moved only the gate inverters, and one pass took width out at the same predicted spread to hold the energy. The largest group of each kind and every bus stage keep their widths, the others moved by -2 to +5 %, and the gate inverters' P/N ratios now lie between 2.17 and 2.55. The linear program puts the floor of a trim of this kind at about 4.4 ps at ss_hot and ff_cold, so about 0.5 ps of margin is left.

| Attempt | tt (ps) | ss_hot (ps) | ff_cold (ps) | predrv_energy_long_pj_bit at tt |
|---|---|---|---|---|
| 1, trimmed at tt only | 3.90 | 9.40 | 4.25 | 1.4238 |
| 2, first pass on the three corners | 2.19 | 5.02 | 4.84 | 1.4245 |
| 2, kept after five passes | 2.54 | 4.48 | 4.40 | 1.4236 |
| 3, an NMOS load on the four smallest groups | not trimmed | not trimmed | not trimmed | 1.4521 |

The third attempt tested a load that moves with the corner as the legs' gates do. An NMOS of 2u by 0.5u with its source, drain and body on vss, on the gate of the smallest group of each kind, added 8 to 39 ps at tt, and its delay at ss_hot less its delay at ff_cold was 0.49 to 0.64 of its tt delay, against 0.68 to 0.76 for a 10 fF capacitor in its place. Against the widths' 0.65, each such device changes a group's slope by only 0.3 to 2.3 ps, and the four of them took 0.028 pJ/bit in the long profile, so removing the 4 to 5 ps of slope between the small and the large groups in this way would cost far more energy than the goal leaves. It was measured on the widths of the first pass at the corners and not kept.

One lead was measured and not taken up. A 0.2u channel in the gate inverter's PMOS of the smallest group of each kind, its width raised by the same ratio, gave the gate's rise a ss_hot less ff_cold delay of only 0.40 to 0.46 of its tt delay, so a longer PMOS channel can change a small group's rise slope. It does nothing for the fall, and its larger input load costs energy, so it would need a new trim and a place in the energy goal (hand runs in /work/runs/skew on the kept widths).

With the kept widths the other figures of bench/tb_drv.sp stay as in the Results table, within 0.1 ps on the pad edges and 0.001 pJ/bit on the energy. drv_edge (`signoff sim -j 1 signoff/tx_drv.toml drv_edge`, extracted tx_drv) gave edge_ui 0.214, 0.267 and 0.181 and edge_ratio 1.41, 1.07 and 1.65 at tt, ss_hot and ff_cold, and drv_cm (`signoff sim -j 1 signoff/tahven.toml drv_cm`) gave tx_cm_pp_mv 22.5, 21.5 and 27.8 mV at k = 0, the worse split, against 22.6, 21.6 and 27.9 mV before. These runs are in /work/runs/skew on commit c1a3e5d.

### Energy in the long profile

The pre-drivers draw 1.42 pJ/bit for both sides in the long profile at tt (predrv_energy_long_pj_bit), against the goal of 1.4, after three attempts. The gate charge of the enabled legs and their wiring alone is about 0.84 pJ/bit at code 48 (11.5 and 5.3 fF of charge a leg, about 0.18 pF of route and drawn wiring a bus), so the stages in front of the gates take about 0.6.

| Attempt | Pre-driver energy, both sides (pJ/bit) |
|---|---|
| AOI21 and three inverters a bus, gate inverters at a fan-out of 3 to 4 | 2.0 to 2.5 at code 48, k = 0, and 0.61 with every code bit low (common-mode deck, 32 bits, tt) |
| One inverter a bus, fan-out 6 (pull-up) and 8 (pull-down) at the gate and 4 at the NAND2 | 1.57 at code 48, k = 0 (same deck) |
| The same with the trimmed groups and the chosen offset | 1.42 long profile on bench/tb_drv.sp, 1.28 at code 48, k = 0 on the common-mode deck over a PRBS7 period |

A larger fan-out would save a little more but slows the gate edges, which the pad edge and the skew budget cannot afford at ss_hot.

## Earlier designs

The first cut had a NAND2 and three inverters per group (280 transistors a side), and the design before this one drove every group's gates through a NOR2 with a stacked code PMOS from four shared buses (164 a side). In that design every group's data devices toggled whatever the code, the pull-up gates rose slowly through the stack, and the drawn tx_drv rose in 107 ps against a fall of 35 ps at code 48, tt. It drew 2.39 pJ/bit for both sides on the bench at k = 0.
