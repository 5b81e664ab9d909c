# Admission of the drawn blocks into the lane

A drawn block enters the lane's configuration (`signoff/tahven.toml`) only after lane_long at ff_cold, the dearest bench at its dearest corner, has run with that block extracted and stayed under 50 CPU minutes, or with the cut that pays for it made. tx_clkbuf and tx_drv were admitted together with tx_mux41, which was already in, after the runs below.

## The cut

The extraction gives every finger and every unit leg as a device of its own. One tx_drv side comes out as 392 transistors and 196 rppd against 22 and 22 group devices in the schematic, and it gives each rppd body a net that only capacitors touch (900 of its 1,343 capacitors). On the pad-edge bench of tx_drv, one run took 80.7 CPU seconds with the extracted side against 4.8 with the schematic, and 21.4 with the body capacitors deleted by hand (tt).

`make extract` therefore writes a second netlist of each drawn block, `build/extracted/CELL.merged.spice`, which the lane's configuration names as the block's `extracted` netlist. `layout/merge_parallel.py` writes it from the extraction in two exact steps:

- Every group of devices with the same model, sizes and nets (drain and source, or the two resistor ends, in either order) becomes one device with a multiplier, with the junction areas and perimeters of the average device. This is the merge that LVS makes too.
- Every net that only capacitors touch (and the 1e15 ohm tie to ground that the extraction adds to a floating net) is taken out by its star-mesh equivalent, C_i C_j / sum C between each pair of its neighbours. Such a net carries no current, so the equivalent is exact at every frequency.

signoff checks the merged netlist against the schematic and against the capacitance of its own extraction at every run. Each block's own configuration simulates the extraction as it comes.

| Block | Devices extracted | Devices merged | Capacitor-only nets taken out | Capacitance kept |
|---|---|---|---|---|
| tx_drv (one side) | 588 | 46 | 196 | 2,257 of 2,518 fF |
| tx_clkbuf | 217 | 54 | 0 | all |
| tx_mux41 | 412 | 340 | 0 | all |

The capacitance kept is lower for tx_drv because a series pair through a body net counts once where it counted twice.

## Runs

Both runs are `signoff sim -j 1 CONFIG lane_long --corner ff_cold` on copies of the working tree of 2026-12-22 (after commit e7fc124, with the drawings and schematics of commits 554a27c and ab77c19), each with a copy of the configuration that names the blocks shown. They ran beside five to seven other simulations on the eight cores.

| Blocks extracted | CPU minutes (lane deck, block decks) | Solver of the lane deck | Eye height, width | Bit errors | Energy | Model error |
|---|---|---|---|---|---|---|
| tx_mux41, tx_clkbuf | 24.9 (19.8, 4.7) | KLU | 77.5 mV, 0.772 UI | 0 of 254 | 6.25 pJ/bit | 1.6 % |
| tx_mux41, tx_clkbuf, tx_drv | 27.9 (22.8, 4.7) | Sparse, after KLU found no operating point | 75.9 mV, 0.769 UI | 0 of 254 | 6.50 pJ/bit | 0.2 % |

Both stay under 50 CPU minutes, so both blocks were admitted. The CI run of commit ce1ebd0 gave 40.9 CPU minutes for the same bench with the schematic tx_clkbuf and tx_drv and the extraction of tx_mux41 as it comes, on a machine that ran eight or more simulations. How much of the difference the merge of tx_mux41's fingers makes was not measured apart.

## Operating point of the lane with the extracted driver

### What failed

The first admission run, with the extractions as they come, stopped at the lane deck's DC point: dynamic and true gmin stepping, source stepping and the transient operating point all failed ("Transient op failed, timestep too small"), 33 s into the deck. The same failure came with the merged netlists.

### Cause

Short runs of the lane deck up to its first picosecond (ff_cold, long profile) showed that the failure needs both the extracted tx_drv and the phases started in quadrature, and that it comes from the KLU solver.

| Deck | Operating point |
|---|---|
| Phases all low, extracted tx_drv and tx_clkbuf, KLU | found by dynamic gmin stepping |
| Quadrature, schematic tx_drv and tx_clkbuf, KLU | found by dynamic gmin stepping |
| Quadrature, schematic tx_drv, extracted tx_clkbuf, KLU | found by dynamic gmin stepping |
| Quadrature, extracted tx_drv, schematic tx_clkbuf, KLU | every method failed |
| Quadrature, all three merged, KLU | every method failed |
| Quadrature, all three merged, Sparse | found by dynamic gmin stepping in 8.5 CPU seconds |

Options that change the circuit or the search under KLU (rshunt of 1e10 and 1e12 ohm, more gmin and source steps, a larger iteration limit) did not help, and KLU does not take the node voltages of a Sparse operating point as `.nodeset`. Taking the capacitor-only nets out did not help either, although deleting their capacitors outright did once.

### Fix

`bench/lane.py` ran a lane deck with KLU first and, where ngspice reported that no operating point could be found, ran the same deck again with Sparse. The admission run with all three blocks took this path and still ran in 27.9 CPU minutes. The lane benches now run their probed decks under Sparse from the start and the latency bench its deck under KLU, each with no fallback, after a measurement of both solvers at the three corners (the note on the solver of the lane decks).

## CPU minutes in CI

The table gives each bench's CPU minutes, as the bench prints them, in the CI run of commit 46079e2 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22), with the three drawn blocks in the lane. The run took 71.4 minutes: the tahven sign-off took 61 minutes for its rows and 9 for its faults on seven cores, and tx_mux41's sign-off on its own core ended before it. A `signoff run --release` of tx_mux41 on two cores ran beside it for its last 40 minutes, so the figures of that part are a little high.

| Bench, CPU minutes (lane deck) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long | 22.6 (17.6) | 21.2 (16.6) | 25.4 (20.5) |
| lane_short | 22.5 (17.7) | 53.5 (48.9) | 24.8 (20.0) |
| zcal, each of 8 mismatch samples | 1.9 to 2.5 | 2.4 to 2.8 | 1.8 to 5.2 |
| dc | 7.2 | 6.6 | 5.0 |
| latency, both profiles | 6.5 | 6.1 | 8.0 |
| model | 6.6 | 6.4 | 7.1 |
| handoff | 1.2 | 1.2 | 1.3 |
| return_loss | 0.9 | 0.8 | 0.8 |

The lane decks of lane_long and lane_short at tt and ff_cold found no operating point under KLU and ran under Sparse. lane_short at ss_hot is the outlier: its deck with supply probes ran for 42 minutes of wall time and then stopped at 5.24 ns with "timestep too small", and the bench ran it again without the probes, as it then did for any stop in the first 20 ns. Its figures are those of the second deck, and its energy split is not printed. lane_long at ss_hot took the same path, but its deck stopped at 0.07 ns. The stall costs about 35 CPU minutes of the run's 8 cores and stays inside the bench's 75-minute time-out. It comes with KLU: under Sparse both probed decks run at ss_hot, so the lane benches now start under Sparse and no longer run a deck without probes (the note on the solver of the lane decks).

## The redrawn tx_drv and the gated pre-driver

tx_drv was redrawn with the 3.4u pull-down switch and tx_predrv was replaced by the gated pre-driver (164 transistors a side against 164 before). In the CI run of commit 3ece489, lane_long at ff_cold with the three drawn blocks extracted took 19.2 CPU minutes in all, 14.6 of them in the lane deck under Sparse, against 27.9 in the CI run of commit 46079e2. It stays under 50 CPU minutes, so the redrawn block stays in the lane's configuration. The new drv_cm bench adds about 6.5 CPU minutes a corner, which the removed second runs of the lane decks (KLU's failed operating point at tt and ff_cold, the deck without probes at ss_hot) more than pay for.

The pre-driver's third edge offset added 16 transistors a side (180 in all). In the CI run of commit 883acd9, lane_long at ff_cold took 20.1 CPU minutes in all, 16.0 of them in the lane deck, and the whole CI run took 46 minutes.
