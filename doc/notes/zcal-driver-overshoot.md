# Driver levels measured on a Vs overshoot

## What failed

The zcal and dc benches sampled the driver three word clocks after high speed came on. In a trial zcal run at ss_hot (schematic, sample 0, one deck for both codes), Vs at code 27 rose from 397 mV to 510 mV within 10 ns of that point and was still at 469 mV and 441 mV at the two samples. The pull-ups read 53.7 ohm on side p and 51.7 ohm on side n, two sides that are the same circuit. At tt the dc bench read 76.8 mVppd at code 0 and 493.7 mVppd at code 31, both high by the same overshoot.

## Cause

When the PD search ends, tx_seq turns off the replica and the divider, which load Vs during the searches, and turns on the driver, which draws only about Vs/200. The regulator answers the net release with an overshoot and needs up to about 200 ns at ss_hot to come back within 1 %. The NMOS part of each leg loses gate drive as Vs rises, so the measured resistance rises with Vs, and the swing scales with it. Each side was sampled at a different point of the recovery.

## Fix

`tb/cosim_cal.sv` now passes HS_SETTLE to tx_seq and starts the measurement steps at STATUS[4], as data starts on the chip. The zcal and dc benches use the reset value of 32 word clocks, with step 0 on the driver during the settle. After a calibration error, high speed stays off, so step 0 is held for the same 32 word clocks before it is sampled.

| Figure at tt (schematic, sample 0) | Before | After |
|---|---|---|
| Vs at the steps, code 11 | 231.8 mV | 199.1 mV |
| Vs at the steps, code 27 | not recorded | 397.9 mV |
| Pull-up, code 11, sides p and n | 48.64, 48.56 ohm | 48.45, 48.45 ohm |
| Pull-up, code 27, sides p and n | 49.04, 48.51 ohm | 47.89, 47.89 ohm |
| Pull-up at its driving point over the replica at Vs/2, code 27 | 1.026 | 1.002 |
| DC swing at code 0 | 76.8 mVppd | 63.2 mVppd |
| DC swing at code 31 | 493.7 mVppd | 459.9 mVppd |

At ss_hot (schematic, sample 0) the zcal bench now reads 49.54 and 49.55 ohm for the pull-ups at code 27, against 53.7 and 51.7 ohm on the overshoot, and the pull-up at its driving point is 1.007 times the replica at Vs/2 instead of 1.090. Over the 8 mismatch samples at ss_hot the pull-ups at code 27 read 48.5 to 49.8 ohm and the pull-downs 46.8 to 47.9 ohm, where the last CI run before this change read 51.0 to 54.6 ohm for the pull-ups.

The held codes and the de-emphasis did not change. The swing at code 31 lost about 34 mV of margin against its 400 mVppd limit, and the pull-ups gained margin against 57.5 ohm, so results taken before this change overstate both.
