# Pre-driver and output stage

## Design

The pre-driver has 164 transistors a side. Each data input is gated with hs_en by a NAND2 and buffered by two inverters onto a bus that runs along its groups (dm_bus_b, dmb_bus_b, dp_bus_b, dpb_bus_b, active low). Every group then has one NOR2 of the bus and its inverted code bit, and that NOR2 drives the leg gates directly. A minimum inverter makes the inverted code bit. Code and hs_en are both static, so the data path is the same four stages in every group, and only the last stage differs between groups.

| Stage | Shared or per group | Size |
|---|---|---|
| NAND2 of data and hs_en | shared, one per input | 0.9 to 1.7u NMOS (two in series), scaled with the bus load |
| Two inverters | shared | fan-out of about 4, P/N ratio set to balance rising and falling delay |
| NOR2 data NMOS | per group | 0.55u (PU) or 0.7u (PD) per leg, plus 0.75 leg for route and parasitics |
| NOR2 data PMOS | per group | 4.4 (PU) or 4.0 (PD) times the NMOS |
| NOR2 code PMOS | per group | 2.5 times the data PMOS, next to vdd |
| Off NMOS | per group | a quarter of the data NMOS, holds a disabled gate low |

The pull-down groups get 27 % more drive per leg than the pull-ups, because their gates see the pad move against them (Miller) and were slower at equal size. The code PMOS is always on in an enabled group, so the stack midpoint stays precharged, and it is made wide because its gate is static and costs no bus load. A code change passes through the minimum code inverter and takes a few ns to reach the gate.

### Why it was redesigned

The first cut had 280 transistors a side (560 of the lane's 1,500), and each device costs simulation time in every lane run. Its skew came from the per-group NAND2 and inverter, whose small copies were held at minimum size. Sharing the first three stages per input puts every group of one input behind the same bus edge, so the groups of a bus now agree within 5 ps, and the remaining skew is between the four buses. The bus chains were scaled with their loads and their P/N ratios were tuned until the four buses agreed in both directions.

## Results

Figures are from bench/tb_drv.sp (schematic, both sides, 1 ohm and 1 nF regulator stand-in at 400 mV, 200 fF pads, 100 ohm across). The DC resistances are at 48 legs without calibration, so they follow the corner. The first cut is shown before the current design at each corner. The gate skew spans the data-to-gate delay of all 22 gates on one edge (gate_skew_ps) and on both edges (gate_skew_both_ps). The input load is the charge drawn through the 200 ohm source on a rising edge and includes the 20 fF route. The energy is the pre-driver supply charge of both sides over 8 bits with 5 transitions on dm, at k = 0, times vdd.

| Figure | tt first | tt | ss_hot first | ss_hot | ff_cold first | ff_cold |
|---|---|---|---|---|---|---|
| Transistors a side | 280 | 164 | | | | |
| swing_k0_mvppd | 409.2 | 409.2 | 383.7 | 383.7 | 433.3 | 433.3 |
| r_pu_dc_ohm | 48.9 | 48.9 | 56.7 | 56.7 | 42.8 | 42.8 |
| r_pd_dc_ohm | 45.6 | 45.6 | 50.8 | 50.8 | 40.8 | 40.8 |
| pad_edge_ps (20 to 80 %) | 58.9 | 51.5 | 71.8 | 60.6 | 51.4 | 44.8 |
| deemph_k15_db | 9.50 | 9.49 | 9.46 | 9.46 | 9.52 | 9.51 |
| gate_skew_ps | 28.2 | 5.1 | 39.6 | 5.8 | 22.6 | 4.2 |
| gate_skew_both_ps | 32.4 | 6.6 | 44.2 | 10.0 | 26.6 | 5.5 |
| data to gate delay, ps | 239 to 271 | 235 to 242 | 328 to 372 | 318 to 328 | 178 to 204 | 176 to 182 |
| gate edges 20 to 80 %, ps | 35 to 60 | 38 to 48 | 47 to 78 | 50 to 63 | 26 to 46 | 29 to 37 |
| dm_load_ff (average of dm and dmb) | 24.8 | 27.4 | 24.6 | 27.0 | 25.1 | 27.8 |
| dp_load_ff (average of dp and dpb) | 24.8 | 24.6 | 24.6 | 24.3 | 25.1 | 24.8 |
| predrv_energy_pj_bit (both sides) | 1.68 | 2.39 | | | | |

A DC check of one tx_predrv (schematic, tt) held every gate under 1 uV with hs_en low and all codes high, and with hs_en high and all codes low, and put the enabled gates at vdd.

## First cut

In the first cut, each of the 22 gates of tx_drv was reached through four stages. The data input (dm, dmb, dp or dpb) goes through two shared inverters (0.7u and 3.5u NMOS for the main inputs, 0.7u and 1.7u for the post inputs). Each group then has its own NAND2 (data with code AND hs_en) and a last inverter, both scaled with the group's leg count. The last inverter has 0.7u of NMOS per leg plus 0.56u for fixed parasitics, and the NAND2 sits at about a quarter of its input load. Code and hs_en are combined by a small static NAND2 and inverter per group, off the data path. Each data input presents the first shared inverter (2.4 fF of gate) plus its 20 fF route.

## What did not work

The first pre-driver (NAND2 plus three inverters per group, stage ratio 4, no shared buffer) clamped the small groups' front stages at minimum size. Their paths were then faster or slower than the 32-leg path, and falling gates lagged rising ones, for a skew of 90 ps (bench/tb_drv.sp, tt). Moving the front stages into a shared buffer per data input, scaling each group's NAND2 and last inverter with its load, and widening the PMOS in the NAND2 brought the skew to 28 ps. The remaining skew is between the post pull-up path (fastest) and the two-leg main groups (slowest).

The first version of the current design gave every bus chain the same front stages and a P/N ratio of 2.5. The post buses, with half the load, were then about 20 ps early, and every falling gate came 15 ps after the rising ones, for a skew of 47 ps (bench/tb_drv.sp, tt, schematic). Scaling each chain with its bus load, widening the bus PMOS and adding 0.75 leg to every group for its fixed load brought the skew to 5 ps.

## Open items

The current design draws more pre-driver energy than the first cut (2.39 against 1.68 pJ/bit for both sides, tt), because the NOR2 puts a stacked PMOS on every bus and every group's data pin toggles whatever its code. Both are above the 0.8 pJ/bit share, and the leg gates alone take about 0.77 pJ/bit for both sides at tt (11.4 fF a leg, about 47 switching legs a side, transition density 0.5). The one-leg pull-up gate rises in 38 ps at tt, a little under the 40 to 60 ps band, and every gate edge is 29 to 37 ps at ff_cold.
