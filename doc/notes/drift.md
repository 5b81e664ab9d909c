# Impedance drift with held codes

The calibration sets each driver's impedance at the temperature where it runs, and the codes are then held while the die can move anywhere from -40 to 85 C. The drift bench measures how far the held impedance moves. Two project rows in `signoff/tahven.toml` hold every pull-up and pull-down of both sides within 42.5 to 57.5 ohm at -40 and 85 C, at swing codes 11 and 27, at every corner.

## Bench

`bench/drift.py` is a command bench on the dc bench's cells (tx_drv, tx_vreg, tx_zcal_rep, tx_zcal_cmp). At each corner it does the following:

1. It calibrates each swing code from its own DC point with the logic in d_cosim, as the dc bench does (`zcal.run_calibration` with separate runs), and prints STATUS and the held codes.
2. It checks that the driver gates which the logic drove in that run are exactly the gates of the held codes at k = 0, so that the hold deck drives the state the calibration measured.
3. It holds those codes on both tx_drv sides from bench levels behind 200 ohm, with tx_vreg at the swing code, the pads and the 100 ohm termination, and takes an operating point with a one and with a zero at the corner's own temperature, at -40 C and at 85 C. Devices, passives and supply stay those of the corner.
4. It computes each resistance as the zcal bench does, (Vs - Vpad)/I for a pull-up and Vpad/I for a pull-down, with Vs from tx_vreg at that temperature.

The temperature is changed with `option temp` between operating points of one deck. On a unit leg this gave the same currents as separate decks with `.temp`, the OSDI devices included (hand runs in /work/runs/drift/temptest).

| Figure | Meaning |
|---|---|
| `KIND_SIDE_codeC_T_ohm` | pull-up or pull-down of side p or n at swing code C, T being `m40c`, `85c` or `cal` (the corner's own temperature) |
| `vs_mv_codeC_T` | Vs at the operating point |
| `cal_point_dev_pct` | largest difference between the hold deck at the calibration temperature and the calibration run's own one and zero steps |
| `drift_min_ohm`, `drift_max_ohm` | lowest and highest of every case at -40 and 85 C (the rows) |
| `drift_restart_c` | printed only when a case leaves the band: the smallest temperature change from calibration after which a case leaves it, taken on a straight line between the calibration point and the end |

## Results

The runs were made with `signoff sim -j 1 --out /work/runs/drift/CORNER signoff/tahven.toml drift --corner CORNER` on commit 53f171d, with the extracted tx_drv and the schematic tx_vreg, tx_zcal_rep and tx_zcal_cmp. Both sides give the same figures, because side n is side p with its data swapped.

| Corner (calibration) | Held codes, code 11 and 27 | Pull-up, code 11 (-40 / cal / 85 C) | Pull-down, code 11 | Pull-up, code 27 | Pull-down, code 27 |
|---|---|---|---|---|---|
| tt (25 C) | 45/48, 46/47 | 48.60 / 49.01 / 49.62 | 47.59 / 48.24 / 49.14 | 49.53 / 49.65 / 50.13 | 48.61 / 49.27 / 50.19 |
| ss_hot (85 C) | 49/52, 52/53 | 49.30 / 50.29 / 50.29 | 48.39 / 49.94 / 49.94 | 50.32 / 50.23 / 50.23 | 47.50 / 49.03 / 49.03 |
| ff_cold (-40 C) | 40/43, 41/43 | 49.24 / 49.24 / 50.34 | 48.06 / 48.06 / 49.73 | 49.16 / 49.16 / 50.08 | 48.07 / 48.07 / 49.73 |

| Corner | drift_min_ohm | drift_max_ohm | cal_point_dev_pct | CPU minutes | Wall minutes |
|---|---|---|---|---|---|
| tt | 47.59 | 50.19 | 0.026 | 1.93 | 2.1 |
| ss_hot | 47.50 | 50.32 | 0.013 | 2.19 | 2.5 |
| ff_cold | 48.06 | 50.34 | 0.020 | 1.47 | 1.6 |

Both rows are met at every corner, and the largest move from calibration is 3.5 % (the ff_cold pull-down taken to 85 C), with 5.0 ohm left to the nearest band edge (47.50 ohm at ss_hot). No case leaves the band, so no restart after a temperature change is needed and the bench prints no `drift_restart_c`. The two calibrations take all but about 5 s of each run. The wall times were taken on a machine loaded with other runs, and the bench's time-out is 10 minutes.

## What sets the drift

A leg is a switch in series with a 1u x 7.9u rppd. The rppd body has a temperature coefficient of 170 ppm/K and its contacts -950 ppm/K, so the resistor rises by about 1.6 % from -40 to 85 C. The pull-down switch has the whole supply on its gate, its mobility sets its resistance, and it rises by about a quarter over the same range. The pull-up switch works at low overdrive with its source near Vs, so its falling threshold offsets its falling mobility, and from -40 to 85 C it falls by 14 % at ss and rises by 7 % at ff. The pull-down leg therefore drifts further than the pull-up leg, and the pull-up at ss_hot hardly moves at all.

| Unit leg, schematic (hand runs in /work/runs/drift/leg) | -40 C | 25 C | 85 C |
|---|---|---|---|
| rppd, tt | 2085 | 2099 | 2119 |
| Pull-up switch (Vs 0.4 V, pad 0.3 V), tt / ss / ff | 176 / 313 / 116 | 167 / 281 / 117 | 169 / 269 / 124 |
| Pull-down switch (pad 0.1 V), tt / ss / ff | 171 / 196 / 159 | 188 / 214 / 177 | 211 / 239 / 200 |

The switches carry 6 to 12 % of the leg, so the rppd keeps the drift within 3.5 % over the whole range. A switch with a larger share of the leg would raise the drift in proportion.
