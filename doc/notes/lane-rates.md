# Lane at 1.2 and 0.6 Gb/s

The SoC may run the four phases at 600, 300 or 150 MHz, which gives 2.4, 1.2 or 0.6 Gb/s (UI 416.7, 833.3 and 1666.7 ps). Nothing in the analog blocks changes with the rate. The long profile takes a de-emphasis code of its own at each rate, declared in tx_regs as LONG_K, LONG_K_1G2 and LONG_K_0G6, and the short profile keeps k = 0.

## Model

The model bench runs its block simulations at 2.4 Gb/s as before and adds the slower rates. The driver levels at every k, the regulator, the legs and the pad edge do not depend on the rate, so the slower rates reuse them. The serialiser's timing does, so a mux deck (0x55AA repeated, `blocks.serialiser_jitter`) runs at each slower rate with the phases at that rate and the legs split at that rate's LONG_K. It gives the window offsets by window and direction. The runs deck's run-length and word terms are left out at the slower rates, to keep the bench within half of its time-out. The lane benches at those rates run the runs deck at their own rate, and their `run_delay_ps_*` and `memory_delay_ps` figures show the size of the terms left out.

For each slower rate the bench prints, with the rate as a suffix (`_1g2`, `_0g6`):

| Figure | Meaning |
|---|---|
| `sweep_k<k>_<rate>_mv`, `sweep_k<k>_<rate>_width_ui` | Eye height and width at 1e-12 on the long channel at code 27 for k from 0 to 15 |
| `sweep_best_k_<rate>`, `long_k_<rate>` | The sweep's best code and the rate's LONG_K as read from tx_regs |
| `long_k_shortfall_<rate>_mv` | Eye height of the rate's LONG_K below the sweep's best |
| `long_eye_height_<rate>_mv`, `long_eye_width_<rate>_ui`, `timing_margin_<rate>_ui` | The long profile's eye and timing margin at the rate's LONG_K |
| `mux41_dj_pp_<rate>_ui`, `mux41_dm_edge_pp_<rate>_ui` | Window offsets of the rate's mux deck, peak to peak, and dm's own edge spread |

The rows `long_k_shortfall_1g2` and `long_k_shortfall_0g6` of `signoff/tahven.toml` hold each shortfall within 0.5 mV at ss_hot, as `long_k_shortfall` does at 2.4 Gb/s. You must redo the sweep and move the codes whenever a block of the data path changes. `model.rates.long_k_codes` reads the three localparams and fails unless each is declared exactly once as a 4'd code from 0 to 15.

### Model results

These come from `signoff sim -j 1 signoff/tahven.toml model --corner <corner>` on commit 65f8011 (run folders `/work/runs/rates/model_after_<corner>`), model eyes at 1e-12 with the stated noise and jitter, block parameters from block decks with the drawn blocks extracted. LONG_K_1G2 = 8 and LONG_K_0G6 = 7 are the best codes of the sweeps at ss_hot, and they are also the best codes at tt and ff_cold, so every shortfall reads 0 mV.

| Eye height of the sweep (mV) | k = 5 | 6 | 7 | 8 | 9 | 10 | 13 |
|---|---|---|---|---|---|---|---|
| 1.2 Gb/s, ss_hot | 105.3 | 109.7 | 114.1 | 117.5 | 114.1 | 105.5 | 95.3 |
| 1.2 Gb/s, tt | 106.6 | 111.5 | 116.5 | 119.6 | 114.7 | 109.4 | 95.1 |
| 1.2 Gb/s, ff_cold | 110.7 | 113.4 | 119.0 | 120.7 | 115.3 | 109.1 | 95.6 |
| 0.6 Gb/s, ss_hot | 175.3 | 178.3 | 181.4 | 173.8 | 163.8 | 145.6 | 115.4 |
| 0.6 Gb/s, tt | 176.1 | 179.5 | 183.0 | 175.0 | 163.8 | 153.3 | 114.8 |
| 0.6 Gb/s, ff_cold | 179.0 | 180.8 | 183.2 | 176.9 | 164.4 | 152.8 | 115.6 |

| Long profile at the rate's LONG_K | ss_hot | tt | ff_cold |
|---|---|---|---|
| 2.4 Gb/s, k = 13: eye height, timing margin | 59.6 mV, 0.658 UI | 64.2 mV, 0.683 UI | 65.9 mV, 0.695 UI |
| 1.2 Gb/s, k = 8: eye height, timing margin | 117.5 mV, 0.815 UI | 119.6 mV, 0.825 UI | 120.7 mV, 0.823 UI |
| 0.6 Gb/s, k = 7: eye height, timing margin | 181.4 mV, 0.935 UI | 183.0 mV, 0.936 UI | 183.2 mV, 0.941 UI |
| tx_mux41 window offsets, peak to peak, at 2.4, 1.2 and 0.6 Gb/s | 0.039, 0.019 and 0.010 UI | 0.024, 0.012 and 0.006 UI | 0.015, 0.008 and 0.004 UI |

The window offsets stay at 16 to 17 ps peak to peak at ss_hot at every rate (10 ps at tt), so they shrink in UI as the rate falls. The model gives no energy figure. The energy per bit at each rate comes from the transistor lane below, at ss_hot only.

The model bench took the CPU and wall minutes below, each run alone on one core (`taskset`), before the rates (commit 2ddd0e5, run folders `/work/runs/rates/model_before_<corner>`) and with them (commit 65f8011). In CI the bench runs its decks side by side, so its wall time is below its CPU time (3.7 to 4.1 minutes in the CI run of commit 883acd9). An earlier run at ss_hot without the core limit, on commit 75d42f0, took 7.8 CPU and 4.5 wall minutes. Every run stays within half of the bench's 20-minute time-out.

| Model bench | ss_hot | tt | ff_cold |
|---|---|---|---|
| Before the rates, CPU / wall minutes | 5.3 / 5.3 | 5.6 / 5.6 | 5.8 / 5.8 |
| With the rates, CPU / wall minutes | 7.6 / 7.6 | 6.9 / 6.9 | 7.1 / 7.1 |

The 2.4 Gb/s figures of both runs agree to every printed digit at each corner. A rerun at ss_hot on commit ac522fe, whose bench differs only in a comment and an unused argument, printed the same figures in 7.5 CPU minutes.

## Transistor lane

`bench/lane.py long --rate 1g2` (or `0g6`) runs the lane bench at a slower rate. The phases, the divider reset (2 UI after the phases start, in the first ck90 pulse), the handover from the DC split, the settling before the window, the stop and the transient step limit all scale with the UI, and the window still holds 254 bits. The eye, the slicing, the bit alignment and the energy per bit are taken at the rate's UI. The block decks of the model's comparison run at the rate, the runs deck included.

The lane's d_cosim wrapper writes its registers in a fixed boot sequence within 160 ps, before wclk starts, and it has no slot for RATE. The bench therefore writes the custom profile at swing code 27 with DEEMPH at the rate's LONG_K. tx_deemph gives the same legs as the long profile at that rate, and the bench reads k back from the leg gates and checks it against the block decks' k. That RATE selects the same code in the long profile is shown by the logic bench's cocotb case rate_change_parked, not in the transistor lane.

The bench also prints `latency_ns`, the time from the wclk edge that sets STATUS[4] to the rising differential crossing at the transmitter pads that starts the idle word. That edge takes in the idle word, and 0x3333 starts with two ones, so the bench checks that the crossing opens a pulse 2 UI wide within 0.25 UI. The latency bench measures the same time at 2.4 Gb/s (`status_edge_to_idle_ns`), within 20 ps of its marked word's latency.

`rates/rates.toml` holds the two benches, lane_long_1g2 and lane_long_0g6, at ss_hot only, with the lane's cells, its three drawn blocks extracted and ss_hot as `signoff/tahven.toml` defines them. Its rows are those of lane_long at each rate: eye height at least 30 mV, eye width at least 0.4 UI, no bit error, Vs within 5 % and the model within 20 %. `make lane-1g2` and `make lane-0g6` run them outside CI, 20 to 30 minutes each on one core. A new bench enters CI only with a cut elsewhere that pays for its CPU, and none has been made for these.

## Transistor results

Both benches were run once, each on one core, on commit 65f8011 (`signoff sim -j 1 rates/rates.toml lane_long_1g2 --corner ss_hot`, and the same for lane_long_0g6, run folders `/work/runs/rates/lane_1g2` and `/work/runs/rates/lane_0g6`). The figures come from the transistor lane with the drawn blocks (tx_mux41, tx_clkbuf and tx_drv) extracted and every other block as its schematic, long channel, swing code 27, codes PU 52 and PD 52 from the logic's calibration against the model. The 2.4 Gb/s column is the CI run of commit 883acd9 that the README quotes, at the same corner, apart from the simulated time (the note on the lane run time).

| Figure at ss_hot | 2.4 Gb/s (k = 13) | 1.2 Gb/s (k = 8) | 0.6 Gb/s (k = 7) | Limit |
|---|---|---|---|---|
| k read back from the legs | 13 | 8 | 7 | the rate's LONG_K |
| Eye height at the receiver pads | 69.0 mV | 128.1 mV | 186.3 mV | at least 30 mV |
| Eye width | 0.78 UI | 0.858 UI | 0.955 UI | at least 0.4 UI |
| Bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Energy per bit | 4.29 pJ | 5.51 pJ | 8.00 pJ | printed |
| Lowest and highest Vs over the window | within the rows | 386.9 and 410.4 mV | 385.1 and 420.3 mV | 380 to 420 mV |
| Common mode at the transmitter pads, peak to peak | 13.2 mV | 12.1 mV | 16.0 mV | printed |
| Model over the lane's bits, no noise or jitter | not quoted | 130.8 mV | 190.5 mV | |
| Model error | 7.0 % | 2.1 % | 2.3 % | at most 20 % |
| Latency, wclk edge to the pads | 4.36 ns (latency bench, worse profile) | 8.12 ns | 15.62 ns | at most 20 ns |
| Simulated, lane deck | about 144 ns | 263.4 ns | 525.5 ns | |
| CPU minutes, lane deck and whole bench | 16.0 (whole bench) | 15.3 and 19.4 | 24.3 and 28.8 | |
| Wall minutes of the whole bench | 16.6 | 20.5 | 29.7 | 150 (time-out) |

The energy per bit grows as the rate falls because the driver's current through the termination and the regulator's own current flow for a longer bit, while the clocks, the serialiser and the pre-drivers switch about the same charge per bit. The clock and serialiser groups stay at 0.67 and 0.77 pJ/bit at both slower rates, the pre-drivers drop a little (1.32 and 1.28 pJ/bit), and the driver and the regulator take the rest (0.80 and 1.95 pJ/bit at 1.2 Gb/s, 1.52 and 3.76 pJ/bit at 0.6 Gb/s).

The latency is nearly all clocked stages: 8.12 ns is 1.95 times the 4.16 ns that the latency bench gave for the long profile at ss_hot on commit 48ac191 (the note on the latency bench), and 15.62 ns is 3.75 times. Every clocked stage doubles or quadruples, and the gate delays of the pre-driver, the driver and the pads stay the same. At 0.6 Gb/s the latency is within the 20 ns limit but over the 10 ns target.

The runs deck of each slower rate gives run-length terms of 3.5 ps peak to peak at 1.2 Gb/s and 3.2 ps at 0.6 Gb/s (0.4 and 0.2 % of the UI) and a word term of -0.6 and -0.5 ps. These are the terms that the model bench leaves out at those rates. The model over the lane's own bits agrees with the transistors within 2.3 %.

`make lane-1g2` on commit ac522fe, alone on one core, repeated every figure of the 1.2 Gb/s run to the printed digits in 21.1 CPU and wall minutes. The command of `make lane-0g6`, run without its build step on the same commit and core limit, did the same for 0.6 Gb/s in 30.4 CPU and wall minutes, and ended non-zero on the Vs row below.

At 0.6 Gb/s the highest Vs misses the project row by 0.3 mV, and every other row of both rates is met. The note on Vs at the slower rates gives the cause and a fix that has not been made.
