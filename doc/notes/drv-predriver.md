# Pre-driver and output stage

## Design

The pre-driver has 180 transistors a side. Each data input (dm, dmb, dp, dpb) and a copy of it delayed by one inverter go through an AOI and one inverter onto a bus that runs along its groups, and every group then has a NAND2 of the bus and its code bit followed by an inverter that drives the leg gates. The code bit is static, so a group that is off holds its gate low and draws no gate charge, while its NAND2 still loads the bus as when it is on. The bus delay therefore does not depend on the code.

| Stage | Shared or per group | Size |
|---|---|---|
| Delay inverter | shared, one per input, driven by the complementary input | 1.2u PMOS and 0.6u NMOS |
| AOI of data, delayed data and hs_en, or park | shared, one per input | data devices 0.88u NMOS and 1.93u PMOS (pull-up buses) or 0.73u and 2.08u (pull-down buses), delayed-data and hs_en NMOS twice the data NMOS in the three-device stack, 0.88u delayed-data PMOS, 3.9u park PMOS next to vdd |
| Bus inverter | shared | sized with its bus (36 to 82 fF), P/N 2.2 (pull-up buses) or 1.69 (pull-down buses) |
| NAND2 of bus and code bit | per group | a quarter of its inverter's input load, code device next to vss |
| Gate inverter | per group | a sixth (pull-up) or an eighth (pull-down) of its gate load, P/N 2.2 before the trim (2.17 to 2.55 after it) |

The pull-down buses take park as the AOI's fourth input, so park high forces them on and the pull-down gates of every enabled group (main and post, the held pull-down code) turn on, whatever hs_en and data do. The pull-up buses use the same AOI with the park input tied off, so hs_en low holds every pull-up gate low. The four data inputs see the same load (28.7 fF with the 20 fF input route at tt), because each drives one data input of an AOI, whose widths were moved between its PMOS and NMOS at a constant sum, and the delay inverter of its complement.

| hs_en | park | Pull-up gates | Pull-down gates |
|---|---|---|---|
| 1 | 0 | data and code | data and code |
| 0 | 1 | low | code (pads parked at 0 V) |
| 0 | 0 | low | low |

The gate load of each group is taken as its legs (8 fF a pull-up leg and 3.5 fF a pull-down leg at the 50 % point), the 20 um plus 4 um a leg route of tx_lane, the drawn tx_drv's gate wiring and a fixed 10 or 5 fF. The pull-up leg draws 11.5 fF of charge over a full swing and the pull-down leg 5.3 fF (one tx_drv, 32 legs stepped, tt), but most of it comes above the threshold, so the smaller figure at the crossing sets the delay. Each group's two edges were then trimmed on bench/tb_drv.sp, from the delay of each gate against the largest group of its kind, first at tt and then at the three corners at once (Gate skew at the corners).

### Edge offset and common mode

Every gate inverter has a P/N ratio near 2.2, so each gate rises and falls in about the same time (88 and 80 ps on the largest main pull-up group, 118 and 115 ps on the largest post pull-down group, tt). The offset between the gates is made at the bus fronts. Each bus takes its data input AND a copy of it delayed by one inverter, which is the complementary input through a 1.2u/0.6u inverter, so only the bus's rising edge is held back, by about 40 ps at tt. On the pull-up buses this makes each pull-up gate rise when the other side's pull-up gate falls, and the charge that the two couple into their pads through the switches cancels. The pull-down buses' fronts carry a skew of 1.3 as well (AOI P/N 2.86, bus inverter P/N 1.69), so the pull-down gates fall before the pull-up gates rise and rise after the pull-up gates fall.

| Deck | Pull-up rise | Pull-down fall | Pull-up fall | Pull-down rise | drv_cm at tt, k = 0 |
|---|---|---|---|---|---|
| Second attempt, skew 1.5 on the pull-down fronts | 307.2 ps | 316.8 ps | 333.6 ps | 356.3 ps | 22.6 mV |
| Delay on the falling pad as first planned, even fronts | 326.3 ps | 349.5 ps | 381.8 ps | 343.0 ps | 36.3 mV |
| Kept, delay on every rising bus edge, skew 1.3 | 347.1 ps | 331.3 ps | 340.3 ps | 375.4 ps | 8.3 mV |

The times run from the data edge to the largest main group's gate at 50 % (bench/tb_drv.sp, tt, hand runs in /work/runs/cm3). The first two columns belong to a rising pad and the last two to the falling pad of the same side, which is also what the other side does at the same data edge. On the second attempt's deck the common mode at tt, averaged over every transition of the drv_cm window, is a bump of about 17 mV that peaks at the differential crossing and is followed by a dip of 4 mV. The pull-up gates rose 26 ps before the other side's fell, and they carry more than twice the pull-down gates' charge, so the coupled charge came as a pulse up and then down. On the kept deck the same average stays within 5 mV.

The delayed copy comes from the complementary input, so in the lane the delay moves with the skew between dm and dmb (and dp and dpb) that tx_mux41 delivers. The lane benches were not run on this deck.

This is the third way the offset was made. The first set it by the gate inverters' P/N ratios, 3.0 on the pull-ups and 1.5 on the pull-downs, so the pull-up gates rose in 82 ps and fell in 96 ps while the pull-down gates rose in 133 ps and fell in 92 ps. A wider offset of that kind evened the pad's rise and fall but raised the common mode, because with unequal gate edges the charge that the pull-up gate rising on one side couples into its pad no longer cancels that of the pull-up gate falling on the other.

| Pull-up P/N | Pull-down P/N | Pad rise / fall at tt (ps) | Ratio tt / ff_cold | Common mode at tt, k = 0 (mV pp) |
|---|---|---|---|---|
| 2.2 | 2.2 | 88.8 / 40.0 | 2.22 / 2.48 | 55.0 |
| 3.0 | 1.5 | 82.2 / 45.3 | 1.81 / 1.91 | 33.8 |
| 3.5 | 1.0 | 76.4 / 48.6 | 1.57 / 1.66 | 40.7 |
| 4.5 | 0.6 | 71.6 / 58.3 | 1.23 / 1.32 | 73.1 (whole PRBS7 period) |

These first-attempt figures come from bench/tb_drv_edge.sp and a two-side hand deck with the schematic tx_drv and 32 PRBS7 bits (hand runs in /work/runs/predrv on commit 9a7497c).

The second attempt made the offset in the front stages alone. The skew was swept on the drv_cm bench of the sign-off configuration at tt, with the extracted tx_drv of commit 300ef18 and the gate inverters at P/N 2.2 before the trim (hand runs in /work/runs/predrv2). A skew factor s divides the AOI21's P/N and multiplies the bus inverter's on the pull-up buses, which makes the pull-up gates rise early and fall late. On the pull-down buses it works the other way round, so the pull-down gates rise late and fall early. The widths of each stage keep their sum. The first attempt's deck gives 31.0 mV (k = 0) and 30.0 mV (k = 13) on the same bench.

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

The second attempt kept the skew on the pull-down buses alone (s = 1.5), because it gave the lowest common mode at the worst corner. Any skew on the pull-up buses raised the common mode, and a symmetric skew of 2.0 moved the gates by 50 to 85 ps and slowed the differential pad edge from 56 to 129 ps. A skew of the pull-down buses beyond 1.5 was not tried.

The third attempt combined a delayed copy of each data input at the bus front, with the gate groups of the second attempt. It was swept on drv_cm with the extracted tx_drv of commit ec564eb (hand runs in /work/runs/cm3, each on a copy of the worktree with its own deck). As first planned, each pull-up bus took d OR its delayed copy and each pull-down bus d AND its delayed copy, so that on a falling pad the pull-up turns off later by Du and the pull-down turns on later by Dd, while the rising pad stays as it was. Two inverters on the input itself delayed it by 65 to 82 ps at tt whatever their sizes (a hand deck of the chain into its AOI load), and with them the pull-up gate fell 96 ps later than it rose (bench/tb_drv.sp, tt), so the copy was taken from the complementary input through one inverter instead. Its input width matches in every pair, so the four data inputs keep equal loads. A slower inverter keeps its gate area and trades width for length.

| Combination at the bus front | Pull-down skew | Delay inverter, pull-up / pull-down buses | Common mode, k = 0 / k = 13 (mV pp) |
|---|---|---|---|
| OR on pull-up, AND on pull-down | 1.0 | 1.2u/0.6u / 1.2u/0.6u | 36.3 / 36.0 |
| OR on pull-up, AND on pull-down | 1.0 | 1.2u/0.6u / 0.8u/0.4u at 0.195u | 39.9 / 38.4 |
| OR on pull-up, AND on pull-down | 1.0 | 1.2u/0.6u / 0.6u/0.3u at 0.26u | 40.8 / 39.6 |
| OR on pull-up, AND on pull-down | 1.5 | 1.2u/0.6u / 1.2u/0.6u | 50.4 / 48.8 |
| OR on pull-up, AND on pull-down | 1.5 | 1.2u/0.6u / 0.6u/0.3u at 0.26u | 48.0 / 46.8 |
| AND on pull-up, OR on pull-down | 1.0 | 1.2u/0.6u on both | 62.1 / 58.6 |
| AND on pull-up, OR on pull-down | 1.5 | 1.2u/0.6u on both | 17.4 / 18.9 (ff_cold 17.6 / 20.3) |
| AND on every bus | 1.0 | 1.2u/0.6u on both | 35.4 / 32.1 |
| AND on every bus | 1.2 | 1.2u/0.6u on both | 15.5 / 14.3 (ss_hot 11.0 / 8.3) |
| AND on every bus | 1.25 | 1.2u/0.6u on both | ff_cold 14.6 / 14.2 |
| AND on every bus | 1.3 | 1.2u/0.6u on both | 8.3 / 8.5 (ss_hot 7.0 / 7.0, ff_cold 12.5 / 12.6) |
| AND on every bus | 1.4 | 1.2u/0.6u on both | 10.3 / 8.9 (ff_cold 13.7 / 11.9) |
| AND on every bus | 1.5 | 1.2u/0.6u on both | 18.0 / 14.6 (ss_hot 25.0 / 20.2, ff_cold 20.5 / 16.6) |
| AND on every bus | 1.5 | 0.8u/0.4u at 0.195u on both | 24.9 / 22.0 |
| AND on every bus | 1.5 | 1.6u/0.8u on both | 18.3 / 14.8 |

Every figure is at tt unless a corner is named. The combination as first planned raised the common mode at every setting, and the more so the later the falling pad came, because it widened the gap between the pull-up gate rising on one side and the one falling on the other. Delaying the rising bus edge instead closes that gap. With it the pull-down skew sets how long the falling pad's pull-down waits, and a longer wait slows the pad's fall. On drv_edge at ss_hot the fall took 158.6 ps (0.381 UI) with skew 1.5 and 138.5 ps (0.332 UI) with 1.4, against 120.6 ps with 1.3 and 112.8 ps with 1.25, so a skew above 1.3 breaks the pad edge budget of 0.3 UI. Skew 1.3 is kept, because it gives the lowest common mode at the worst corner among the settings that keep the pad edge.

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

The common mode and the pad edges come from the drv_cm and drv_edge benches of the sign-off configuration (`signoff sim -j 1 signoff/tahven.toml drv_cm --corner C` and `signoff sim -j 1 signoff/tx_drv.toml drv_edge --corner C`), which simulate the extracted tx_drv with the schematic tx_predrv. They were run on commit 5d83cd0 in its worktree, each corner with its own `--out` folder in /work/runs/cm3. The other figures come from bench/tb_drv.sp run by hand with the schematic tx_drv and the drawn tx_drv's gate wiring (16 to 73 fF a gate) added beside the bench's own routes (hand runs in /work/runs/cm3 on the same deck). The second attempt's figures come from the same benches (hand runs in /work/runs/predrv2 on commit 9cfe650).

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Transistors a side | 180 | | | at most 200 |
| drv_cm tx_cm_pp_mv, k = 0 (mV pp) | 8.29 | 7.00 | 12.52 | at most 20 |
| drv_cm tx_cm_pp_mv, k = 13 (mV pp) | 8.47 | 7.04 | 12.64 | at most 20 |
| drv_cm tx_cm_hf_mv, k = 0 (mV rms above 450 MHz) | 1.50 | 1.12 | 2.05 | |
| Second attempt on drv_cm, k = 0 / k = 13 (mV pp) | 22.6 / 20.6 | 21.6 / 19.8 | 27.9 / 26.0 | |
| First attempt on drv_cm, k = 0 / k = 13 (mV pp) | 31.0 / 30.0 | 24.3 / 22.9 | 35.9 / 34.7 | |
| drv_edge rise_ps | 90.3 | 121.2 | 72.2 | |
| drv_edge fall_ps | 76.1 | 120.6 | 54.7 | |
| drv_edge edge_ratio | 1.19 | 1.00 | 1.32 | at most 1.5 |
| drv_edge edge_ui | 0.217 | 0.291 | 0.173 | at most 0.3 |
| gate_skew_kind_ps | 2.9 | 4.7 | 4.7 | at most 5 |
| predrv_energy_long_pj_bit | 1.45 | 1.25 | 1.67 | goal 1.4 at tt |
| predrv_energy_pj_bit | 1.34 | 1.10 | 1.64 | |
| swing_k0_mvppd (100 ohm across, 48 legs) | 406.4 | 381.9 | 429.8 | |
| deemph_k15_db | 9.47 | 9.26 | 9.52 | at least 9 |
| pad_edge_ps and pad_fall_edge_ps (differential, 20 to 80 %) | 74.2 and 73.6 | 113.7 and 112.8 | 53.3 and 52.9 | at most 125 |
| dm_load_ff and dp_load_ff | 28.7 and 28.7 | 28.2 and 28.2 | 29.1 and 29.2 | |
| park_pad_mv | 0.0009 | 0.0015 | 0.0002 | at most 5 |
| park_diff_mv | under 1e-10 | under 1e-10 | under 1e-10 | at most 2 |
| park_pulldown_gate_min_mv | 1200 | 1140 | 1260 | |
| off_gate_max_uv | 0.080 | 0.140 | 0.054 | under 1 |

On drv_edge the first attempt's deck rose in 87.4, 103.3 and 75.5 ps and fell in 49.9, 65.0 and 40.9 ps (tt, ss_hot, ff_cold), ratios of 1.75, 1.59 and 1.85. Its gate skew was 2.6, 8.0 and 5.5 ps (bench/tb_drv.sp, hand runs in /work/runs/predrv on commit 94ba71d).

The planted fault tests/faults/predrv_post_polarity.patch (post NAND2s on the wrong buses) was written again from the kept deck, because the last retrim of the gate inverters changed lines inside its hunks and the patch no longer applied. It makes the same 20 bus swaps. In the CI run of commit 883acd9 the model bench caught it, and the lane, latency and model benches all ran on this deck and met their rows at the three corners.

## Problems met

### Common mode over 20 mV

The common mode at the pads was 22.6 mV at tt, 21.6 mV at ss_hot and 27.9 mV at ff_cold (drv_cm, worse split) after two ways of making the edge offset, against 20 mV. The first (unequal gate edges, set by the gate inverters' P/N) reached 31.0, 24.3 and 35.9 mV on the same bench, and the second (even gate edges, the offset made in the pull-down buses' front stages) lowered tt by 8 mV, ff_cold by 8 mV and ss_hot by 3 mV. The cause was the pull-up gates' charge coupled into the pads. On the second attempt's deck each pull-up gate rose 26 ps before the other side's fell, and the common mode was a bump that peaked at the differential crossing. The third attempt delays every bus's rising edge by one inverter on the complementary input, which lines the pull-up gates of the two sides up within 7 ps at tt, and keeps a pull-down skew of 1.3. It reaches 8.5, 7.0 and 12.6 mV (drv_cm on commit 5d83cd0, extracted tx_drv), which meets the row at the three corners. The delay on the falling pad that was first planned raised the common mode to 36 to 50 mV at tt.

### Pad edge ratio over 1.5

The pad rose 1.65 times slower than it fell at ff_cold on the second attempt's deck (drv_edge), and the first attempt's deck gave 1.75, 1.59 and 1.85. The third attempt's pull-down skew and delay hold the falling pad's pull-down back, so the pad now rises 1.19, 1.00 and 1.32 times slower than it falls at tt, ss_hot and ff_cold, which meets the budget. The price is the pad edge at ss_hot, which is 0.291 UI against 0.3, and that margin is why the skew stops at 1.3.

### Gate skew at the corners

The gates of one kind now cross within 2.9 ps of each other at tt, 4.7 ps at ss_hot and 4.7 ps at ff_cold (gate_skew_kind_ps of bench/tb_drv.sp with the drawn gate wiring, hand runs in /work/runs/skew on the kept widths with the third edge offset). The first trim, made at tt only, gave 3.9, 9.4 and 4.3 ps, the most on the post pull-up gates' fall at ss_hot.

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

The third edge offset changed the buses' edges after this trim, and with its bus fronts the same widths spread 2.6, 5.2 and 4.8 ps (hand runs in /work/runs/skew, tags m3). One more pass of the same linear program on the gate inverters alone, each width within 5 % of its place, moved six groups and gave 2.9, 4.7 and 4.7 ps, the widths kept (tags m4). The long-profile energy stayed at 1.45 pJ/bit at tt and the pad edges within 0.1 ps.

Before the third edge offset, with the kept widths the other figures of bench/tb_drv.sp stayed as in the Results table, within 0.1 ps on the pad edges and 0.001 pJ/bit on the energy. drv_edge (`signoff sim -j 1 signoff/tx_drv.toml drv_edge`, extracted tx_drv) gave edge_ui 0.214, 0.267 and 0.181 and edge_ratio 1.41, 1.07 and 1.65 at tt, ss_hot and ff_cold, and drv_cm (`signoff sim -j 1 signoff/tahven.toml drv_cm`) gave tx_cm_pp_mv 22.5, 21.5 and 27.8 mV at k = 0, the worse split, against 22.6, 21.6 and 27.9 mV before. These runs are in /work/runs/skew on commit c1a3e5d.

### Energy in the long profile

The pre-drivers draw 1.45 pJ/bit for both sides in the long profile at tt (predrv_energy_long_pj_bit), against the goal of 1.4, after three attempts. The delay inverters and the wider AOIs of the third edge-offset attempt added 0.03 pJ/bit to the 1.42 of the deck before them. The gate charge of the enabled legs and their wiring alone is about 0.84 pJ/bit at code 48 (11.5 and 5.3 fF of charge a leg, about 0.18 pF of route and drawn wiring a bus), so the stages in front of the gates take about 0.6.

| Attempt | Pre-driver energy, both sides (pJ/bit) |
|---|---|
| AOI21 and three inverters a bus, gate inverters at a fan-out of 3 to 4 | 2.0 to 2.5 at code 48, k = 0, and 0.61 with every code bit low (common-mode deck, 32 bits, tt) |
| One inverter a bus, fan-out 6 (pull-up) and 8 (pull-down) at the gate and 4 at the NAND2 | 1.57 at code 48, k = 0 (same deck) |
| The same with the trimmed groups and the chosen offset | 1.42 long profile on bench/tb_drv.sp with the second edge offset (1.45 with the third), 1.28 at code 48, k = 0 on the common-mode deck over a PRBS7 period |

A larger fan-out would save a little more but slows the gate edges, which the pad edge and the skew budget cannot afford at ss_hot.

## Earlier designs

The first cut had a NAND2 and three inverters per group (280 transistors a side), and the design before this one drove every group's gates through a NOR2 with a stacked code PMOS from four shared buses (164 a side). In that design every group's data devices toggled whatever the code, the pull-up gates rose slowly through the stack, and the drawn tx_drv rose in 107 ps against a fall of 35 ps at code 48, tt. It drew 2.39 pJ/bit for both sides on the bench at k = 0.
