# A flat de-emphasis step read as a small decrease

## What failed

The first whole signoff run on a clean clone (schematic, 2026-12-20) failed deemph_monotonic at ff_cold. At swing code 27 the logic held PU 43 and PD 43, and the dc bench read 6.22 dB at both k = 11 and k = 12, with a step of -0.00016 dB between them.

## Cause

The split is post = round(k x N / 45). At N = 43, codes 11 and 12 both give 11 post legs, so the driver's gates are the same and the true step is exactly 0 dB. Below N = 45 such a repeat is unavoidable, because 16 codes map onto at most 15 post counts. The bench samples each step after three word clocks, while Vs still moves by about 15 mV between the transition and repeated states and keeps drifting as the regulator's slow servo settles. Each level is taken relative to Vs at its own sample, but the NMOS legs are not quite linear in Vs, so two samples of the same state differ by a few 1e-4 dB of either sign. A trial calibration run at ff_cold and swing code 27 (schematic, outside CI, with the steps reordered so that each state's codes ran in a row, a change not kept) read +0.0004 dB on the same step, which only shows that the sign is chance.

## Fix

The calibration bench now records both sides' 44 driver gates at each step. The dc bench takes the level of every step from the first step with the same gates, so codes that the logic maps to the same leg count share one sample and their step is exactly 0 dB. Steps between different gate states are measured as before, and a real decrease (one post leg is about 0.3 dB or more anywhere in the 36 to 60 window) is kept. ``tests/test_dc.py`` covers both cases.

The regulator's slow recovery is the root of the sampling error and stays open with the servo start-up.
