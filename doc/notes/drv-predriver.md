# Pre-driver and output stage

## Design

Each of the 22 gates of tx_drv is reached through four stages. The data input (dm, dmb, dp or dpb) goes through two shared inverters (0.7u and 3.5u NMOS for the main inputs, 0.7u and 1.7u for the post inputs). Each group then has its own NAND2 (data with code AND hs_en) and a last inverter, both scaled with the group's leg count. The last inverter has 0.7u of NMOS per leg plus 0.56u for fixed parasitics, and the NAND2 sits at about a quarter of its input load. Code and hs_en are combined by a small static NAND2 and inverter per group, off the data path. Each data input presents the first shared inverter (2.4 fF of gate) plus its 20 fF route.

## Results

Figures are from bench/tb_drv.sp (schematic, both sides, 1 ohm and 1 nF regulator stand-in at 400 mV, 200 fF pads, 100 ohm across). The DC resistances are at 48 legs without calibration, so they follow the corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| swing_k0_mvppd | 409.2 | 383.7 | 433.3 |
| r_pu_dc_ohm | 48.9 | 56.7 | 42.8 |
| r_pd_dc_ohm | 45.6 | 50.8 | 40.8 |
| pad_edge_ps (20 to 80 %) | 58.9 | 71.8 | 51.4 |
| deemph_k15_db | 9.50 | 9.46 | 9.52 |
| gate_skew_ps (all 22 gates) | 28.2 | 39.6 | 22.6 |
| data to gate delay, ps | 239 to 267 | 328 to 368 | 178 to 200 |
| gate rise, ps (largest and smallest groups) | 41 to 60 | 55 to 78 | 32 to 46 |
| gate fall, ps | 35 to 45 | 47 to 60 | 26 to 35 |

## What did not work

The first pre-driver (NAND2 plus three inverters per group, stage ratio 4, no shared buffer) clamped the small groups' front stages at minimum size. Their paths were then faster or slower than the 32-leg path, and falling gates lagged rising ones, for a skew of 90 ps (bench/tb_drv.sp, tt). Moving the front stages into a shared buffer per data input, scaling each group's NAND2 and last inverter with its load, and widening the PMOS in the NAND2 brought the skew to 28 ps. The remaining skew is between the post pull-up path (fastest) and the two-leg main groups (slowest).

## Open items

The skew is still above the 10 ps target, and the gate edges leave the 40 to 60 ps band at both extreme corners (up to 78 ps at ss_hot, down to 26 ps at ff_cold). The pre-driver energy has not been measured. From the 11.4 fF leg gate, about 47 switching legs a side and a transition density of 0.5, the leg gates alone take about 0.77 pJ/bit for both sides at tt, so the whole pre-driver is likely above its 0.8 pJ/bit share.
