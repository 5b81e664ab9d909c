# Pre-driver and output stage

## Design

The pre-driver has 164 transistors a side. Each data input (dm, dmb, dp, dpb) goes through an AOI21 and one inverter onto a bus that runs along its groups, and every group then has a NAND2 of the bus and its code bit followed by an inverter that drives the leg gates. The code bit is static, so a group that is off holds its gate low and draws no gate charge, while its NAND2 still loads the bus as when it is on. The bus delay therefore does not depend on the code.

| Stage | Shared or per group | Size |
|---|---|---|
| AOI21 of data and hs_en, or park | shared, one per input | 0.88u NMOS in series, 1.93u PMOS, 3.9u park PMOS next to vdd |
| Bus inverter | shared | sized with its bus (36 to 82 fF), P/N 2.2 |
| NAND2 of bus and code bit | per group | a quarter of its inverter's input load, code device next to vss |
| Gate inverter | per group | a sixth (pull-up) or an eighth (pull-down) of its gate load, P/N 3.0 (pull-up) or 1.5 (pull-down) |

The pull-down buses take park as the AOI21's third input, so park high forces them on and the pull-down gates of every enabled group (main and post, the held pull-down code) turn on, whatever hs_en and data do. The pull-up buses use the same AOI21 with the park input tied off, so hs_en low holds every pull-up gate low. The four data inputs see the same first stage and load (25.6 fF with the 20 fF input route).

| hs_en | park | Pull-up gates | Pull-down gates |
|---|---|---|---|
| 1 | 0 | data and code | data and code |
| 0 | 1 | low | code (pads parked at 0 V) |
| 0 | 0 | low | low |

The gate load of each group is taken as its legs (8 fF a pull-up leg and 3.5 fF a pull-down leg at the 50 % point), the 20 um plus 4 um a leg route of tx_lane, the drawn tx_drv's gate wiring and a fixed 10 or 5 fF. The pull-up leg draws 11.5 fF of charge over a full swing and the pull-down leg 5.3 fF (one tx_drv, 32 legs stepped, tt), but most of it comes above the threshold, so the smaller figure at the crossing sets the delay. Each group's two edges were then trimmed in two passes on bench/tb_drv.sp at tt, from the delay of each gate against the largest group of its kind.

### Edge offset and common mode

The offset between the pull-up and pull-down gates is set by the P/N ratios of the gate inverters, 3.0 on the pull-ups and 1.5 on the pull-downs. These values are the minimum of the common mode found on the two-side hand deck below. A wider offset (a larger pull-up P/N with a smaller pull-down P/N) makes the pad's rise and fall more alike, but the common mode grows, as the table shows.

| Pull-up P/N | Pull-down P/N | Pad rise / fall at tt (ps) | Ratio tt / ff_cold | Common mode at tt, k = 0 (mV pp) |
|---|---|---|---|---|
| 2.2 | 2.2 | 88.8 / 40.0 | 2.22 / 2.48 | 55.0 |
| 3.0 | 1.5 | 82.2 / 45.3 | 1.81 / 1.91 | 33.8 |
| 3.5 | 1.0 | 76.4 / 48.6 | 1.57 / 1.66 | 40.7 |
| 4.5 | 0.6 | 71.6 / 58.3 | 1.23 / 1.32 | 73.1 (whole PRBS7 period) |

The edges come from bench/tb_drv_edge.sp and the common mode from 32 PRBS7 bits after 16 of settling, before the groups were trimmed (hand runs in /work/runs/predrv on commit 9a7497c, schematic tx_drv with the drawn gate wiring added). The 32-bit window gave 46.6 mV where the whole period gave 47.0 mV on the same design.

The pull-up switch conducts only in the top quarter of its gate's swing, so the pad rises late and slowly, and it falls as soon as the pull-up gate leaves the top. A slower pull-up gate fall stretches the pad's fall towards its rise, which is how the 4.5 / 0.6 setting meets the 1.5x budget at every corner. Every gate also couples into its pad through the switch's gate capacitance, and on each data edge one side's pull-up gate rises while the other side's falls. With equal rising and falling gate edges these charges cancel in the common mode. With unequal edges they do not, and both pads first rise together by about 12 mV and then dip. The common mode and the edge ratio therefore pull the P/N ratios in opposite directions, and the design keeps the setting that gives the lower common mode.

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

Every figure below comes from hand runs in /work/runs/predrv of commit 94ba71d, with the schematic tx_drv (3.4u pull-down switch) and the drawn tx_drv's gate wiring (16 to 73 fF a gate) added beside each bench's own routes. The extracted figures follow once tx_drv is redrawn.

The common mode comes from a two-side hand deck. Both sides are driven with complementary data from sources behind 200 ohm with 40 ps edges and 20 fF routes, the post inputs carrying the inverse of the previous bit, at code 48. Each pad has its 200 fF, the pad route and 50 ohm to a common node with 100 pF to ground, and Vs is 0.4 V behind 1 ohm with 1 nF. The window is one PRBS7 period after 16 bits of settling, and the figure is model.measure.common_mode's peak to peak.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Transistors a side | 164 | | | at most 200 |
| tb_drv_edge rise_ps | 82.3 | 95.1 | 70.2 | |
| tb_drv_edge fall_ps | 45.6 | 60.6 | 36.9 | |
| tb_drv_edge edge_ratio | 1.81 | 1.57 | 1.90 | at most 1.5 |
| tb_drv_edge edge_ui | 0.197 | 0.228 | 0.168 | at most 0.3 |
| tb_drv_edge pad_cap_ff | 1233 | 1248 | 1221 | |
| gate_skew_kind_ps | 2.6 | 8.0 | 5.5 | at most 5 |
| predrv_energy_long_pj_bit | 1.42 | 1.23 | 1.63 | goal 1.4 at tt |
| predrv_energy_pj_bit | 1.34 | 1.11 | 1.69 | |
| swing_k0_mvppd (100 ohm across, 48 legs) | 406.5 | 382.1 | 429.9 | |
| deemph_k15_db | 9.64 | 9.66 | 9.61 | |
| pad_edge_ps and pad_fall_edge_ps (differential, 20 to 80 %) | 55.6 | 71.5 | 46.2 | at most 125 |
| dm_load_ff | 25.6 | 25.3 | 25.9 | |
| park_pad_mv | 0.0009 | 0.0015 | 0.0002 | at most 5 |
| park_diff_mv | under 1e-10 | under 1e-10 | under 1e-10 | at most 2 |
| park_pulldown_gate_min_mv | 1200 | 1140 | 1260 | |
| off_gate_max_uv | 0.098 | 0.174 | 0.064 | under 1 |
| Common mode, whole PRBS7 period, code 48, k = 0 (mV pp) | 33.8 | 25.6 | 41.0 | at most 20 |
| Common mode, the same at k = 13 (mV pp) | 37.1 | 27.7 | 44.7 | at most 20 |
| Common mode above 450 MHz, k = 0 and k = 13 (mV rms) | 6.36 and 6.23 | 5.49 and 5.40 | 6.73 and 6.60 | |
| Pre-driver energy on the common-mode deck, k = 0 and k = 13 (pJ/bit, both sides, PRBS7) | 1.28 and 1.48 | 1.10 and 1.28 | 1.47 and 1.70 | |

The planted fault tests/faults/predrv_post_polarity.patch (post NAND2s on the wrong buses) turns the model bench's model_long_eye from 67.4 mV to 0 mV at tt (`signoff sim -j 1 signoff/tahven.toml model --corner tt --schematic` on copies of commit 94ba71d with and without the patch, every block as its schematic, because the drawn tx_drv does not match the 3.4u schematic until it is redrawn).

## Problems met

### Common mode over 20 mV

The common mode at the pads stays at 25.6 to 44.7 mV over the corners and both splits, against 20 mV, after three settings of the edge offset (table above) and the gated groups. Its cause is in the leg itself. The pull-up NMOS turns on late in its gate's rise and off early in its fall, and the gates of both sides couple into their pads through the switches, so neither a time offset nor an edge ratio makes the two pads mirror each other. The figures are from the schematic tx_drv. A fix must act on the coupling, for example gate edges that are equal in both directions together with a pull-up leg that turns on earlier, and it has not been tried.

### Pad edge ratio over 1.5

At the chosen offset the pad rises 1.81 times slower than it falls at tt (1.90 at ff_cold). The 4.5 / 0.6 setting meets the ratio at every corner but raises the common mode to 73 mV, so it was not kept.

### Gate skew at ss_hot and ff_cold

The trim holds every kind within 2.6 ps at tt, but the spread opens to 8.0 ps at ss_hot and 5.5 ps at ff_cold, mostly on the slower edge of each kind (the pull-up gates' fall and the pull-down gates' rise). The trim was made at tt only, and a trim that holds at every corner needs the small groups' fixed load to scale with the corner as the legs' does.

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
