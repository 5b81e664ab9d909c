# Energy per block in the lane benches

The lane benches split the lane's energy per bit into five block groups, so that the datasheet can give each block's share. Every group is measured in the same lane run and over the same comparison window as energy_pj, and the bench fails unless the five add up to energy_pj within 1 %.

| Figure | Blocks | Measured as |
|---|---|---|
| energy_clocks_pj | tx_clkbuf, tx_clkdiv | Charge into their vdd pins times vdd, per bit |
| energy_serialiser_pj | tx_ser84 (four tx_mux21), tx_mux41 | Charge into their vdd pins times vdd, per bit |
| energy_predriver_pj | both tx_predrv | Charge into their vdd pins times vdd, per bit |
| energy_driver_pj | both tx_drv | Integral of Vs times the drivers' current from Vs, per bit |
| energy_regulator_pj | tx_vreg | Its charge from vdd times vdd, less energy_driver_pj |

The regulator's figure is therefore its own loss, the drop-out from vdd to Vs at the drivers' current and its bias and minimum load. The bench sources for the phases, the reference, the data and the termination are left out, as they are from energy_pj.

## Method

Each current comes from ngspice's own `.probe i(instance,pin)`, which puts a zero-volt source in series with one pin of an instance. ngspice 45 applies `.probe` to the deck's top-level lines before it expands any subcircuit, so a probe can't name a pin inside xlane (a probe on `xt.x1` of a small deck is ignored with "Could not find the instance line"). The lane deck therefore reads tx_lane's subcircuit from `spice/tx_lane.sp` and writes its elements at the top of the deck, under the names that ngspice gives them inside xlane (`xlane.xvreg`, `c.xlane.cw_dm`, node `xlane.dm`). The expanded circuit has the same devices and node names as before. A probe then sits on the vdd pin of every block and on the Vs pin of each driver, nine in all.

The bench checks the lane level when it writes the deck. Every element of tx_lane on vdd must belong to one group, only the regulator and the drivers may sit on Vs, and an element other than a subcircuit, a capacitor or a resistor fails the bench. When you add a block to tx_lane, you must also add it to `ENERGY_GROUPS` in `bench/lane.py`, or the lane benches fail.

Separate supply ports on tx_lane were not used. They would change the lane's interface for every user, and they would still leave the drivers' current from Vs without a measure, since Vs joins the regulator and the drivers inside tx_lane.

## Results

The figures come from `signoff sim signoff/tahven.toml lane_short --corner tt` (worktree run of 2026-12-21, commit 39c71bd with the probed lane deck, schematic with tx_mux41 extracted, codes 44 and 44, k = 0). The budget column holds the architecture's block budgets for the same groups.

| Figure | lane_short, tt | Budget |
|---|---|---|
| energy_clocks_pj | 0.825 pJ/bit | 0.7 pJ/bit |
| energy_serialiser_pj | 0.813 pJ/bit | 0.7 pJ/bit (0.1 for the four tx_mux21, 0.6 for tx_mux41) |
| energy_predriver_pj | 2.314 pJ/bit | 0.8 pJ/bit |
| energy_driver_pj | 0.083 pJ/bit | 1.5 pJ/bit with the regulator |
| energy_regulator_pj | 0.595 pJ/bit | |
| Sum of the groups | 4.630 pJ/bit | |
| energy_pj | 4.630 pJ/bit | at most 6 pJ/bit |

The drivers take what the termination sets. At code 11 Vs is 200 mV across about 200 ohm (two 50 ohm sides and the 100 ohm receiver), so 1 mA and 0.2 mW, which is 0.083 pJ/bit. The regulator loses 1.0 V at that 1 mA, and its bias and 100 uA minimum load take the rest of its 0.595 pJ/bit. The pre-drivers take half of the lane's energy, close to the 2.39 pJ/bit that the pre-driver bench gave for both sides at k = 0 (the note on the pre-driver and output stage). In the probed run the block currents add up to i(vdd) within 1.4 pA at every time point, so the 1 % check only fails when a block on vdd goes unprobed.

The long profile was not run here, and its figures come from the next CI run.

## Effect on the lane run

The lane's figures are unchanged against the CI run of commit efdd4e2, short lane at tt.

| Figure | CI run of efdd4e2 | Probed run |
|---|---|---|
| eye_height_mv | 142.7 mV | 142.71 mV |
| eye_width_ui | 0.93 UI | 0.928 UI |
| bit_errors | 0 of 254 | 0 of 254 |
| energy_pj | 4.63 pJ/bit | 4.630 pJ/bit |
| Vs over the window | 195.0 to 202.0 mV | 194.94 to 202.03 mV |
| model_error_pct | 0.8 % | 0.77 % |
| lane_cpu_minutes, block_cpu_minutes | 26.1, 6.0 | 34.3, 8.4 |

The CPU minutes are not comparable across the two machines. The block decks, which did not change, cost 39 % more in the probed run, and the lane deck 31 % more, because the machine was shared with other lane runs. To compare the cost on one machine, the first 24 ns of the same lane_short deck (tt, the header and netlist of the run above) was run one after the other with tx_lane as a subcircuit and with its blocks at the top level and probed.

| 24 ns piece, tt | tx_lane as a subcircuit | Blocks at the top level, probed |
|---|---|---|
| Circuit equations | 6,711 | 6,729 |
| Accepted and rejected time points | 4,985 and 466 | 4,988 and 466 |
| Transient iterations | 16,749 | 17,042 |
| ngspice analysis time | 392.2 s | 380.4 s |

The nine probes add 18 equations and no measurable time. Over the piece the two decks' v(outp) differ by at most 1.1 mV on an edge, from the time steps, and their supply energy over 24 bits from 13 ns by 0.006 %.

## Supply probes and a failed step

The latency bench at ss_hot (`signoff sim`, 2026-12-21, commit 12d08f6, with 0.79 ns of logic delay) stopped in the short profile with "Timestep too small" at 3.0 ns, at the regulator's node s1. The same deck ran past 6 ns without the `.probe` line, and also with tx_lane as one instance. With only the regulator's probe it ran too, and without the regulator's probe it stopped at 1.333 ns, the reset's breakpoint, at reg_en. The nine sense sources do not change the circuit, but they change the matrix enough that a step at a breakpoint of the first nanoseconds can fail from a DC point that ngspice reached by source stepping.

The latency bench needs no energy split, so it runs tx_lane as one instance. A lane bench whose deck with probes stops with "Timestep too small" in its first 20 ns runs the deck once more with tx_lane as one instance, says so, and prints no energy split for that run. A later failure still fails the bench, so a rerun costs at most a few CPU minutes.
