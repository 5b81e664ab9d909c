# Lane at 1.2 and 0.6 Gb/s

The SoC may run the four phases at 600, 300 or 150 MHz, which gives 2.4, 1.2 or 0.6 Gb/s (UI 416.7, 833.3 and 1666.7 ps). Nothing in the analog blocks changes with the rate. The long profile takes a de-emphasis code of its own at each rate, declared in tx_regs as LONG_K, LONG_K_1G2 and LONG_K_0G6, and the short profile keeps k = 0.

## Model

The model bench runs every block simulation of the lane's rate once and adds the slower rates on top. The driver levels at every k, the regulator, the legs and the pad edge do not depend on the rate, so the slower rates reuse them. The serialiser's timing does, so a mux deck (0x55AA repeated, `blocks.serialiser_jitter`) runs at each slower rate with the phases at that rate and the legs split at that rate's LONG_K. It gives the window offsets by window and direction. The runs deck's run-length and word terms are left out at the slower rates, to keep the bench within half of its time-out. The lane benches at those rates run the runs deck at their own rate, and their `run_delay_ps_*` and `memory_delay_ps` figures show the size of the terms left out.

For each slower rate the bench prints, with the rate as a suffix (`_1g2`, `_0g6`):

| Figure | Meaning |
|---|---|
| `sweep_k<k>_<rate>_mv`, `sweep_k<k>_<rate>_width_ui` | Eye height and width at 1e-12 on the long channel at code 27 for k from 0 to 15 |
| `sweep_best_k_<rate>`, `long_k_<rate>` | The sweep's best code and the rate's LONG_K as read from tx_regs |
| `long_k_shortfall_<rate>_mv` | Eye height of the rate's LONG_K below the sweep's best |
| `long_eye_height_<rate>_mv`, `long_eye_width_<rate>_ui`, `timing_margin_<rate>_ui` | The long profile's eye and timing margin at the rate's LONG_K |
| `mux41_dj_pp_<rate>_ui`, `mux41_dm_edge_pp_<rate>_ui` | Window offsets of the rate's mux deck, peak to peak, and dm's own edge spread |

The rows `long_k_shortfall_1g2` and `long_k_shortfall_0g6` of `signoff/tahven.toml` hold each shortfall within 0.5 mV at ss_hot, as `long_k_shortfall` does at 2.4 Gb/s. You must redo the sweep and move the codes whenever a block of the data path changes. `model.rates.long_k_codes` reads the three localparams and fails unless each is declared exactly once as a 4'd code from 0 to 15.

## Transistor lane

`bench/lane.py long --rate 1g2` (or `0g6`) runs the lane bench at a slower rate. The phases, the divider reset (2 UI after the phases start, in the first ck90 pulse), the handover from the DC split, the settling before the window, the stop and the transient step limit all scale with the UI, and the window still holds 254 bits. The eye, the slicing, the bit alignment and the energy per bit are taken at the rate's UI. The block decks of the model's comparison run at the rate, the runs deck included.

The logic in this lane has no RATE register, so the bench writes the custom profile at swing code 27 with DEEMPH at the rate's LONG_K. tx_deemph gives the same legs as the long profile at that rate would, and the bench reads k back from the leg gates and checks it against the block decks' k. Once RATE selects the long profile's code in the logic, the bench should write RATE and PROFILE = 1 instead.

The bench also prints `latency_ns`, the time from the wclk edge that sets STATUS[4] to the rising differential crossing at the transmitter pads that starts the idle word. That edge takes in the idle word, and 0x3333 starts with two ones, so the bench checks that the crossing opens a pulse 2 UI wide within 0.25 UI. The latency bench measures the same time at 2.4 Gb/s (`status_edge_to_idle_ns`), within 20 ps of its marked word's latency.

`rates/rates.toml` holds the two benches, lane_long_1g2 and lane_long_0g6, at ss_hot only, with the lane's cells, its three drawn blocks extracted and ss_hot as `signoff/tahven.toml` defines them. Its rows are those of lane_long at each rate: eye height at least 30 mV, eye width at least 0.4 UI, no bit error, Vs within 5 % and the model within 20 %. Each run takes about an hour of one core, more than CI can take, so `make lane-1g2` and `make lane-0g6` run them outside CI.
