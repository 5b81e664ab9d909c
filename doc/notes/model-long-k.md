# Long profile de-emphasis code (LONG_K)

LONG_K is the de-emphasis code of the long profile, a localparam of tx_regs. It is the code with the largest eye height in the model's sweep of k from 0 to 15 on the long channel at swing code 27 and ss_hot. The model bench prints the sweep at every corner (`sweep_k<k>_mv`, `sweep_k<k>_width_ui`), the sweep's best code (`sweep_best_k`), LONG_K as read from `rtl/tx_regs.sv` (`long_k`) and the shortfall of LONG_K's eye height against the best (`long_k_shortfall_mv`). You must redo the sweep, and move LONG_K if the best code moves, whenever a block of the data path changes, such as the extracted tx_mux41.

## Sweep

Eye height (mV) and width (UI) at 1e-12 with the model's stated noise and jitter, from `signoff sim signoff/tahven.toml model` on 2026-12-20 (model, block parameters from the schematic). Codes 0 to 2 give a closed eye at every corner.

| k | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3 | 1.9 / 0.07 | 0.8 / 0.03 | 4.4 / 0.13 |
| 6 | 22.3 / 0.32 | 22.4 / 0.30 | 23.6 / 0.36 |
| 9 | 46.1 / 0.54 | 43.8 / 0.49 | 43.1 / 0.53 |
| 10 | 53.0 / 0.59 | 49.9 / 0.54 | 50.9 / 0.59 |
| 11 | 59.8 / 0.64 | 56.0 / 0.58 | 58.6 / 0.65 |
| 12 | 65.6 / 0.65 | 61.3 / 0.60 | 65.8 / 0.67 |
| 13 | 67.8 / 0.66 | 64.4 / 0.61 | 68.1 / 0.68 |
| 14 | 65.1 / 0.66 | 62.7 / 0.62 | 66.7 / 0.68 |
| 15 | 60.9 / 0.67 | 59.7 / 0.62 | 62.0 / 0.69 |

## Choice

k = 13 gives the largest eye height at ss_hot, 64.4 mV against 59.7 mV at k = 15, so LONG_K is 13. It is also the best code at tt and ff_cold. Moving from k = 15 to k = 13 raises the eye height by 4.7 mV at ss_hot (6.9 mV at tt, 6.1 mV at ff_cold) and narrows the eye by 0.016 UI at ss_hot (0.013 UI at tt and ff_cold), because the stronger post tap of k = 15 sharpens the edges but over-equalises the 14 dB channel and costs height. At k = 13 the de-emphasis is 7.6 dB at tt and ss_hot (7.7 dB at ff_cold), against 9.4 to 9.6 dB at k = 15.

The lane benches read k back from the leg gates, so they now measure the long rows at k = 13.

## With the pulse select

The sweep was redone on the redesigned tx_mux41 (the pulse select of the note on tx_mux41 edge timing, extracted) with the wider leg switch, in the CI run of commit efdd4e2 (`.ci/run` on a clean clone, 2026-12-21, model). k = 13 gives the largest eye at every corner, and the shortfall row reads 0 mV.

| k | tt | ss_hot | ff_cold |
|---|---|---|---|
| 12 | 61.9 | 61.4 | 63.8 |
| 13 | 65.8 | 64.1 | 66.1 |
| 14 | 63.6 | 62.7 | 64.7 |
| 15 | 59.9 | 60.1 | 60.5 |

Eye heights are in mV at 1e-12 with the model's stated noise and jitter. With the previous select and the word-change term, k = 13 won at ss_hot by only 0.085 mV over k = 14. It now wins by 1.4 mV, because the serialiser's data-dependent delay, which a stronger post tap partly hides, is gone.

## Transistor ranking at ss_hot

The transistor lane at ss_hot with LONG_K set to 14 and to 15 in a scratch copy of rtl/tx_regs.sv was started outside CI (`signoff sim signoff/tahven.toml lane_long --corner ss_hot`, 2026-12-21), against the CI run's 76.0 mV at k = 13.Both runs finished, and the transistors rank the three codes as the model does.

| k | Transistor lane eye height, width | Model over the lane's bits, no noise or jitter | Model at 1e-12 |
|---|---|---|---|
| 13 (CI run) | 76.0 mV, 0.74 UI | 77.6 mV | 64.1 mV |
| 14 | 72.9 mV, 0.74 UI | 75.8 mV | 62.7 mV |
| 15 | 67.7 mV, 0.74 UI | 71.1 mV | 60.1 mV |

Each run held codes 52 and 49, read its k back from the legs and gave 0 errors in 254 bits. With the previous select the transistors ranked k = 15 above k = 13 at ss_hot (66.7 against 63.3 mV, lane bench design runs of 2026-12-20). The select, the leg switch and the calibration timing have all changed since, and these runs do not separate their effects.

## At 1.2 and 0.6 Gb/s

Each slower rate has its own code, LONG_K_1G2 and LONG_K_0G6, taken from the model's sweep at that rate at ss_hot in the same way. The channel loses far less at 600 and 300 MHz than at 1.2 GHz, so the best codes are much lower: 8 at 1.2 Gb/s and 7 at 0.6 Gb/s. The note on the lane at 1.2 and 0.6 Gb/s gives the sweeps and the transistor runs.

In the ss_hot run that chose them, k = 13 led k = 14 at 2.4 Gb/s by only 0.22 mV (59.64 against 59.42 mV), so the row `long_k_shortfall` is close to moving to k = 14 at the next change of the data path.
