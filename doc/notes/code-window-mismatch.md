# Code window with mismatch

The held PU and PD codes must lie between 36 and 60 at every swing code, corner and mismatch sample. In CI the zcal bench covers codes 11 and 27 with 8 mismatch samples a corner, and the dc bench covers codes 0 and 31 at each corner without mismatch. Codes 0 and 31 with mismatch are the widest case, because code 0 gives the comparator the smallest signal and code 31 holds the highest PU code. They are run outside CI by their own configuration, `bench/window.toml`.

## Running it

`make window` runs the window bench on 8 fixed-seed samples at ss_hot, tt and ff_cold (48 calibrations). Set WINDOW_CORNERS to run fewer corners. The bench is `bench/zcal.py --swings 0,31 --codes-only --separate`: each sample calibrates at code 0 and at code 31, each from its own DC point, with the regulator, replica and comparator as transistors and the logic in d_cosim. The driver sides are left out, because only the held codes are read. A sample takes about 2 CPU minutes.

The configuration holds two rows of its own on every sample, which you can read in the summary that `signoff sim` prints:

| Row | Figure | Limit |
|---|---|---|
| code_window_mismatch | window.code_window_margin, legs from the nearest held code to the nearer window edge | at least 0 |
| window_calibration_errors | window.calibration_errors, calibrations whose STATUS has an error bit set | 0 |

## Results

Runs of `signoff sim bench/window.toml window --samples 8`, one corner at a time (schematic, 2026-12-20). Each cell gives PU/PD, and every calibration ended with STATUS 0b10001 (done, high speed on).

| Sample | ss_hot code 0 | ss_hot code 31 | tt code 0 | tt code 31 | ff_cold code 0 | ff_cold code 31 |
|---|---|---|---|---|---|---|
| 1 | 48/50 | 57/51 | 44/46 | 50/47 | 41/43 | 44/43 |
| 2 | 53/51 | 58/51 | 48/46 | 50/47 | 44/43 | 44/43 |
| 3 | 45/50 | 57/51 | 41/46 | 49/47 | 38/42 | 44/43 |
| 4 | 50/51 | 58/52 | 45/46 | 50/47 | 41/42 | 44/43 |
| 5 | 53/51 | 58/51 | 48/47 | 50/47 | 43/42 | 44/43 |
| 6 | 51/51 | 58/51 | 47/47 | 50/47 | 42/42 | 44/43 |
| 7 | 50/51 | 58/52 | 46/47 | 50/47 | 42/43 | 44/43 |
| 8 | 48/51 | 58/52 | 44/47 | 50/47 | 40/43 | 44/43 |
| Margin | 2 to 3 legs | | 5 to 10 legs | | 2 to 7 legs | |

Every sample met both rows. The runs took 18.6 CPU minutes at ss_hot, 16.2 at tt and 14.1 at ff_cold. The tightest codes are the PU at code 31 and ss_hot (58, 2 legs under the upper edge in 6 of 8 samples) and the PU at code 0 and ff_cold (38 in sample 3, 2 legs over the lower edge). The PU at code 0 spreads over 6 to 8 legs at each corner, while the PD moves by at most 1 leg. At code 0 zq moves by only about 0.3 mV per ohm, so the comparator offset moves the PU code by several legs, and the PD search cancels it.

## Failures met on the way

The first ff_cold run lost sample 8. The operating point of its code 0 deck met a singular matrix at an internal node of an rppd in tx_vreg on the first Newton step, which ngspice reported before gmin stepping found the solution, and the bench stops on that warning. The calibration decks now go straight to gmin stepping (`.option noopiter`). A hand rerun of the same deck gave the same codes (40/43) and the same comparator offset bracket to 1e-8 mV, and samples 1 to 7 of the ff_cold rerun repeated their codes exactly.

The first ss_hot run calibrated at code 31 and then at code 0 in one deck, with 8 word clocks of settle between them, as the zcal bench does for codes 11 and 27. At code 31 it held the same codes as the later runs from their own DC points, as expected if both see the same mismatch draw. At code 0 it held 41/45 and 42/43 in samples 1 and 2 against 48/50 and 53/51. Without driver sides, the end of the first calibration releases almost all of the load on Vs, which rose to 683 mV. The bleed then had only 8 word clocks to bring it down, the replica turned on with Vs near 500 mV, and the regulator's recovery from that cut-off left Vs at about 0 V before it rose slowly through the search (5 mV to 55 mV). Each code now runs from its own DC point. A step up, as from code 11 to code 27 in the zcal bench, does not show this (see the note on calibration run time).
