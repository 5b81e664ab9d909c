# Leg fault and the rows that catch it

The planted fault `tests/faults/leg_rppd_short.patch` connects the switch of main pull-up group 5 (32 legs) in tx_drv straight to the pad, so the rppd of that group is shorted out. The replica is untouched, so the logic holds the same codes, and the fault shows only where the driver has group 5 on.

At de-emphasis code 15 the main array keeps N - round(N/3) legs, so group 5 is on at k = 15 only for a held code N of 48 or more. The fault then makes the pull-up of the repeated bit far too strong, and the dc bench reads the de-emphasis at k = 15 far below 9 dB. Every calibration still ends without error, and the bench prints its figures.

| Figure (dc bench, schematic, 2026-12-20) | tt without the patch | tt with the patch | ss_hot with the patch |
|---|---|---|---|
| Held codes at swing codes 11 and 27 | 46/47, 49/47 | 46/47, 49/47 | 51/51, 55/51 |
| De-emphasis at k = 15, codes 11 and 27 | 9.54, 9.53 dB | 9.53, 4.08 dB | 3.92, 4.21 dB |
| Smallest de-emphasis step | 0.37 dB | 0.20 dB | 0.19 dB |
| DC swing at code 0 | 63.2 mVppd | 82.6 mVppd | 83.1 mVppd |
| DC swing at code 31 | 459.9 mVppd | 576.5 mVppd | 558.3 mVppd |
| calibration_errors | 0 | 0 | 0 |

The row deemph_max fails at tt and at ss_hot, and the bench ends normally with every figure printed. The swing rows still pass, because the shorted group raises the swing. At ff_cold the logic holds 42/43 and 43/43 at codes 11 and 27, so group 5 is off at k = 15 and deemph_max is not expected to fail there. The fault therefore relies on the corners where a held code is 48 or more.

With the 10u leg switch the logic holds 45/46 and 47/47 at tt, so group 5 is off at k = 15 there as well, and only ss_hot catches the fault. A run of `signoff sim -j 1 signoff/tahven.toml dc --corner ss_hot` on a copy of the tree with the patch applied (schematic, 2026-12-21) held 50/51 and 53/51 and read 3.79 and 4.04 dB, so deemph_max still fails, with no calibration error.

## After the redrawn leg

The patch also draws a Metal1 bar over group 5's rppds in `layout/tx_drv.py`. The redraw with the 3.4u pull-down switch changed the line that places each leg, and in the CI run of commit c77ac94 the layout hunk no longer applied, so the fault ended in an error instead of a catch (`patch exited with 1`). The hunk now follows the new leg call. On a copy of the tree with the patch applied, `make extract` passed, and `signoff sim -j 4 signoff/tahven.toml dc` (commit f261a58) read the following.

| Figure (dc bench, tx_drv extracted) | tt with the patch | ss_hot with the patch |
|---|---|---|
| Held PU/PD codes at swing codes 11 and 27 | 45/48, 46/47 | 49/52, 52/53 |
| De-emphasis at k = 15 | 9.52 to 9.55 dB | 3.72 to 4.04 dB |
| DC swing at code 0 and code 31 | 81.8 and 578.4 mVppd | 82.0 and 562.4 mVppd |

As before, only the corner whose held pull-up code is 48 or more catches the fault, here ss_hot.
