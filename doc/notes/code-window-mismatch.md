# Code window with mismatch

The held PU and PD codes must lie between 36 and 60 at every swing code, corner and mismatch sample. In CI the zcal bench covers codes 11 and 27 with 8 mismatch samples a corner, and the dc bench covers codes 0 and 31 at each corner without mismatch. Codes 0 and 31 with mismatch are the widest case, because code 0 gives the comparator the smallest signal and code 31 holds the highest PU code. They are run outside CI by their own configuration, `bench/window.toml`.

## Running it

`make window` runs the window bench on 8 fixed-seed samples at ss_hot, tt and ff_cold (48 calibrations). Set WINDOW_CORNERS to run fewer corners. The configuration also defines ss_cold, slow devices at -40 C as the crossed configuration defines them (1.14 V, worst-case passives, rext 50.5 ohm), which runs only when WINDOW_CORNERS names it (`make window WINDOW_CORNERS=ss_cold,ff_cold`). The bench is `bench/zcal.py --swings 0,31 --codes-only --separate`: each sample calibrates at code 0 and at code 31, each from its own DC point, with the regulator, replica and comparator as transistors and the logic in d_cosim. The driver sides are left out, because only the held codes are read. A sample takes about 2 CPU minutes.

The configuration holds two rows of its own on every sample, which you can read in the summary that `signoff sim` prints:

| Row | Figure | Limit |
|---|---|---|
| code_window_mismatch | window.code_window_margin, legs from the nearest held code to the nearer window edge | at least 0 |
| window_calibration_errors | window.calibration_errors, calibrations whose STATUS has an error bit set | 0 |

## Results

### Locked corners

Runs of `signoff sim bench/window.toml window --samples 8`, one corner at a time (schematic with the first 7u leg switch, 2026-12-20). Each cell gives PU/PD, and every calibration ended with STATUS 0b10001 (done, high speed on).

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

### Slow devices at -40 C, 7u switch

Run of `signoff sim -j 2 bench/window.toml window --corner ss_cold,ff_cold --samples 8` (schematic, 2026-12-21). You can give `-j 2` to keep the run to two simulations at a time, because `make window` lets `signoff sim` use every core. Each run's header and log were checked for the corner: ss_cold ran mos_ss and res_wcs at -40 C with rext 50.5 ohm and vdd 1.14 V, and ff_cold ran mos_ff and res_bcs at -40 C with rext 49.5 ohm. Each cell gives PU/PD, with STATUS 0b10001 (done, high speed on) unless it says otherwise.

| Sample | ss_cold code 0 | ss_cold code 31 | ff_cold code 0 | ff_cold code 31 |
|---|---|---|---|---|
| 1 | 49/51 | 60/51 | 41/43 | 44/43 |
| 2 | 52/51 | 60/50 | 44/43 | 44/43 |
| 3 | 47/50 | 60/51 | 38/42 | 44/43 |
| 4 | 49/50 | 60/50 | 41/42 | 44/43 |
| 5 | 51/50 | 60/51 | 43/42 | 44/43 |
| 6 | 49/50 | failed: PU search ended at 61, STATUS 0b01001, 48/48 held | 42/42 | 44/43 |
| 7 | 50/50 | failed: PU search ended at 61, STATUS 0b01001, 48/48 held | 42/43 | 44/43 |
| 8 | 48/50 | 60/51 | 40/43 | 44/43 |
| Margin | 0 legs in samples 1 to 5 and 8, 1 leg outside in samples 6 and 7 | | 2 to 7 legs | |

The window failed at ss_cold. window_calibration_errors was missed in 2 of 16 calibrations, and code_window_mismatch was met only at its limit of 0 legs. Samples 6 and 7 print a margin of 10 legs, because after the window error the logic holds the default codes 48/48, so the error row is the one to read for them. The ff_cold codes repeated the locked-corner run exactly. The run took 18.9 CPU minutes at ss_cold and 11.1 at ff_cold (17 minutes of wall time). Samples 5 and 8 at ss_cold reran a deck with the careful settings after a time step collapse, as the bench provides.

The upper end is the PU at swing code 31 at ss_cold. Without mismatch, tb_drv_code puts it at 57.7 legs before rounding. With mismatch and the transistor regulator (Vs 444 to 449 mV at the last strobes), the replica node crossed vhalf at about 59 legs, and the comparator called it high about one leg later, at 1.6 to 2.5 mV over vhalf with 1.9 mV per leg. The lower end is the PU at swing code 0 at ff_cold, which held 38 in sample 3 (2 legs). The PD codes kept 8 legs or more at both corners.

The rppd carries most of each leg, and its passive corner scales every code by the same ratio. The part that moves with the device corner, temperature and swing is the pull-up switch. Its source sits at Vs/2 or above, so its gate drive is smallest with slow devices, 1.14 V and -40 C (the highest threshold) at the highest swing. A wider switch shrinks that part, which takes much more off the top of the range than off the bottom. Shifting every code, with a longer rppd for example, would move both ends together, and the lower end has only 2 legs to spare.

Hand runs of `bench/tb_drv_code.sp` without mismatch, with the switch width changed in tx_zcal_rep, give these PU legs before rounding:

| Switch | ss_cold code 31 | ss_hot code 31 | tt code 27 | ff_hot code 0 | ff_cold code 0 | Top over bottom |
|---|---|---|---|---|---|---|
| 7u | 57.68 | 56.02 | 46.79 | 40.99 | 39.72 | 1.452 |
| 8u | 56.01 | 54.66 | 46.13 | 40.69 | 39.50 | 1.418 |
| 9u | 54.69 | 53.61 | 45.62 | 40.45 | 39.33 | 1.391 |
| 10u | 53.65 | 52.77 | 45.22 | 40.26 | 39.19 | 1.369 |
| 12u | 52.09 | 51.52 | 44.63 | 39.98 | 38.99 | 1.336 |

The failing samples added 2.3 to 3.3 legs to the nominal top. With the same addition, 9u would hold 58 or 59 at the top and 10u would hold 56 or 57, while the bottom moves by only 0.4 or 0.5 legs.

### Slow devices at -40 C, 10u switch

The unit leg switch is now 10u/0.13u (two fingers) in tx_drv and tx_zcal_rep, and the rppd is unchanged. 10u was taken because it leaves 3 legs at the top, where 9u would leave 1 or 2. The same command on the changed leg (schematic, 2026-12-21) gave these codes, every one with STATUS 0b10001:

| Sample | ss_cold code 0 | ss_cold code 31 | ff_cold code 0 | ff_cold code 31 |
|---|---|---|---|---|
| 1 | 48/50 | 56/50 | 40/42 | 42/42 |
| 2 | 51/50 | 56/50 | 43/42 | 43/42 |
| 3 | 46/49 | 56/50 | 38/42 | 42/42 |
| 4 | 49/50 | 56/50 | 40/41 | 43/43 |
| 5 | 50/49 | 56/50 | 43/42 | 43/42 |
| 6 | 49/50 | 57/51 | 42/42 | 43/42 |
| 7 | 49/50 | 57/51 | 41/42 | 43/43 |
| 8 | 47/49 | 56/50 | 39/42 | 42/42 |
| Margin | 3 to 4 legs | | 2 to 6 legs | |

Every sample at ss_cold held its codes within the window, with 3 legs to spare at the top, and both rows were met with no calibration error in 16. The bottom is still sample 3 at ff_cold code 0 (38, 2 legs). The run took 18.8 CPU minutes at ss_cold and 13.5 at ff_cold (19 minutes of wall time).

The wider switch lowers the rest of the lane's codes by up to 2 legs at tt. It also loads the pre-driver, which was not resized, with about 16 fF of gate per leg in place of about 11.4 fF (scaled with the width). These figures were taken on the changed leg (schematic, 2026-12-21):

| Figure | Command | 7u switch | 10u switch |
|---|---|---|---|
| Held codes at swing codes 0, 11, 27, 31, tt | `signoff sim -j 1 signoff/tahven.toml dc --corner tt` | 45/46, 46/47, 49/47, 50/47 | 44/45, 45/46, 47/47, 48/47 |
| DC swing at codes 0 and 31, tt | same | 63.3 and 459.9 mVppd | 63.0 and 461.8 mVppd |
| De-emphasis at k = 15, lower of codes 11 and 27, tt | same | 9.53 dB | 9.35 dB |
| Smallest de-emphasis step, tt | same | 0.37 dB | 0.377 dB |
| Calibration errors and code window margin, tt | same | 0, 9 legs | 0, 8 legs |
| 48-leg pull-up r_pu_ratio at ss_cold | `signoff sim -j 2 crossed/tahven_crossed.toml leg drv_code drv --corner ss_cold` | 1.0091 | 1.0046 |
| PU and PD codes at swing code 31, ss_cold, no mismatch | same | 58/47 (57.7 legs) | 54/47 (53.65 legs) |
| Pad edges, rising and falling, ss_cold | same | 59.1 and 59.3 ps | 74.5 and 74.8 ps |
| De-emphasis at k = 15, ss_cold | same | 9.48 dB | 9.33 dB |
| rppd share of a pull-up leg at Vs/2, tt and ss_cold | hand run | about 90 % at tt | 92.7 and 88.4 % |

The 7u figures at tt are those of the README (CI run of commit 8909a6d) and at ss_cold those of the note on the crossed corners. The zcal bench at tt without mismatch (`signoff sim -j 1 signoff/tahven.toml zcal --corner tt --samples 0`) held 45/46 at code 11 and 47/47 at code 27, read 48.60 and 48.19 ohm for the pull-ups and 46.98 and 45.98 ohm for the pull-downs, and gave 1.0001 and 1.001 for the pull-up at 3Vs/4 over the replica at Vs/2, with no calibration error and 9 legs of margin. The dc bench at ss_hot, run on a copy of the tree with the planted leg fault, which leaves the replica alone, held 48/49, 50/51, 53/51 and 55/51 at swing codes 0, 11, 27 and 31 (the note on the leg fault), against 49/51, 51/51, 55/51 and 58/52 with the 7u switch. The dc bench took 6.0 CPU minutes and the zcal bench 2.6. Every row of these benches was met. The window case at ss_hot and tt, the zcal and dc benches at the other corners, the lane and model benches and the logic bench's tt parameter set (`make calibration-cases`) have not been rerun on the 10u switch.

### Narrower pull-down switch

Every pull-down leg of tx_drv and of the replica now has a 3.4u/0.13u switch (two fingers) with the same rppd, and the pull-up leg keeps its 10u switch (Tahven lane architecture, Output stage). The window case was rerun at both ends with `signoff sim -j 1 bench/window.toml window --corner ff_cold,ss_cold --samples 8`, which is the bench of `make window WINDOW_CORNERS=ff_cold,ss_cold` without the build step, because the bench reads no drawn block (schematic, commit 89b71cf, 2026-12-22). Each cell gives PU/PD, and every calibration ended with STATUS 0b10001.

| Sample | ss_cold code 0 | ss_cold code 31 | ff_cold code 0 | ff_cold code 31 |
|---|---|---|---|---|
| 1 | 47/51 | 55/52 | 40/43 | 42/43 |
| 2 | 50/51 | 55/51 | 43/43 | 42/43 |
| 3 | 46/51 | 55/51 | 37/42 | 41/43 |
| 4 | 48/51 | 55/51 | 40/43 | 42/43 |
| 5 | 50/51 | 55/51 | 42/43 | 42/43 |
| 6 | 48/51 | 55/51 | 41/43 | 42/43 |
| 7 | 49/52 | 55/51 | 41/43 | 42/43 |
| 8 | 47/51 | 55/51 | 39/43 | 42/43 |
| Margin | 5 legs | | 1 to 6 legs | |

Both rows were met in all 16 calibrations at each corner, and code_window_mismatch at 1 leg at its lowest. The PD codes moved up by 1 leg at ff_cold and by 1 or 2 at ss_cold, as expected of a leg whose switch now carries a larger share. They stay 8 legs or more inside the window. The lower end is still the PU at code 0, ff_cold, sample 3, which held 37 against 38 on the 10u pull-down switch, 1 leg inside the window. At the upper end the PU at code 31, ss_cold, held 55 against 56 or 57. The pull-up legs did not change, so these 1-leg moves come through the PU search's surroundings (the mismatch draw of the changed devices, or the load on Vs), and the cause was not traced further. The run took 7.6 CPU minutes at ff_cold and 13.2 at ss_cold (21 minutes of wall time), and samples 3 and 8 at ss_cold reran one deck with the careful settings after a time step collapse.

The dc bench at tt on the extracted redrawn tx_drv (`signoff sim -j 1 signoff/tahven.toml dc --corner tt`, working tree over commit e3f4329) met every row:

| Figure | 10u pull-down switch | 3.4u pull-down switch |
|---|---|---|
| Held codes at swing codes 0, 11, 27, 31 | 44/45, 45/46, 47/47, 48/47 | 44/47, 45/48, 46/47, 47/48 |
| DC swing at codes 0 and 31 | 63.0 and 461.8 mVppd | 62.4 and 452.8 mVppd |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.35 dB | 9.53 dB |
| Smallest de-emphasis step | 0.377 dB | 0.381 dB |
| Calibration errors and code window margin | 0, 8 legs | 0, 8 legs |

The 10u column is the run of 2026-12-21 above, on the schematic tx_drv. The dc bench took 3.9 CPU minutes.

The zcal bench at tt with its 8 mismatch samples (`signoff sim -j 2 signoff/tahven.toml zcal --corner tt`, same tree, extracted tx_drv) met every row, with no calibration error and a code window margin of 8 to 10 legs.

| Figure, 8 samples | Swing code 11 | Swing code 27 |
|---|---|---|
| Held PU codes | 44 to 46 | 46 to 47 |
| Held PD codes | 47 to 48 | 47 to 48 |
| Pull-up | 47.9 to 50.2 ohm | 48.5 to 49.7 ohm |
| Pull-down | 48.2 to 49.4 ohm | 48.2 to 49.3 ohm |
| Pull-up at 3Vs/4 over the replica at Vs/2 | 1.007 to 1.012 | 1.008 to 1.012 |

The samples took 18.0 CPU minutes in all, and sample 2 reran a deck with the careful settings. The window case at ss_hot and tt, and the zcal and dc benches at ss_hot and ff_cold, have not been rerun on the 3.4u pull-down switch.

## Failures met on the way

The first ff_cold run lost sample 8. The operating point of its code 0 deck met a singular matrix at an internal node of an rppd in tx_vreg on the first Newton step, which ngspice reported before gmin stepping found the solution, and the bench stops on that warning. The calibration decks now go straight to gmin stepping (`.option noopiter`). A hand rerun of the same deck gave the same codes (40/43) and the same comparator offset bracket to 1e-8 mV, and samples 1 to 7 of the ff_cold rerun repeated their codes exactly.

The first ss_hot run calibrated at code 31 and then at code 0 in one deck, with 8 word clocks of settle between them, as the zcal bench does for codes 11 and 27. At code 31 it held the same codes as the later runs from their own DC points, as expected if both see the same mismatch draw. At code 0 it held 41/45 and 42/43 in samples 1 and 2 against 48/50 and 53/51. Without driver sides, the end of the first calibration releases almost all of the load on Vs, which rose to 683 mV. The bleed then had only 8 word clocks to bring it down, the replica turned on with Vs near 500 mV, and the regulator's recovery from that cut-off left Vs at about 0 V before it rose slowly through the search (5 mV to 55 mV). Each code now runs from its own DC point. A step up, as from code 11 to code 27 in the zcal bench, does not show this (see the note on calibration run time).
