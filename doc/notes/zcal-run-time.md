# Calibration run time

## What failed

The zcal bench is run for 8 mismatch samples at each corner, so it is the largest share of the CI time. Each sample ran two decks, one per swing code, and took 5.3 CPU minutes at tt (sample 0, schematic, 14,870 time points over both decks). The dc bench took 17.7 CPU minutes at tt.

## Cause

Almost all of the time goes into the transient, about 20 ms of CPU per time point for the regulator, replica, comparator and both driver sides. The operating point, the netlist and the Icarus compile together take under 4 s. Two settings of the deck kept the step short:

- The step limit was 100 ps, so every quiet word clock cost at least 67 points.
- ngspice lowers trtol from 7 to 1 as soon as XSPICE devices are in the circuit, which tightens the truncation error check of every analog device.

The dc bench also ran all 34 measurement steps at codes 0 and 31, where the swing needs only the first two.

## Fix

Trial runs of the code 11 deck at tt (schematic) compared the settings one at a time.

| Deck setting | CPU | Accepted points | Held codes | Pull-ups, pull-downs |
|---|---|---|---|---|
| Step limit 100 ps, trtol 1 | about 150 s (315 s with code 27) | 7,226 | 46, 47 | 48.641, 48.557, 46.597, 46.605 ohm |
| Step limit 1 ns, trtol 1 | 130 s | 4,699 | 46, 47 | 48.641, 48.557, 46.597, 46.605 ohm |
| Step limit 1 ns, trtol 7 (`set xtrtol=7`) | 78 s | 2,934 | 46, 47 | 48.641, 48.557, 46.597, 46.605 ohm |

Vs at six points along the run moved by under 0.05 mV between the three, and the comparator offset bracket by under 10 uV. A step limit of 3 ns gave no further gain. Every calibration deck now uses a 1 ns step limit and `set xtrtol=7`, and the dc bench measures two steps at codes 0 and 31.

With these settings, one of 8 mismatch samples of zcal at ss_hot (sample 1) stopped with a time step collapse during the PU search at code 27. The same deck ran through with trtol 1 and a 1 ns limit (5.0 CPU minutes), and with trtol 7 and a 100 ps limit (5.2 CPU minutes). A deck that collapses is therefore run once more with trtol 1 and a 100 ps limit, as before this change, and the bench fails if that run fails too. The log of the first run stays in the run folder beside the second. Sample 1 took 8.1 CPU minutes this way and read 49.51 and 49.53 ohm for the pull-ups at code 27.

The zcal bench now calibrates at code 11 and then at code 27 in one deck, so that one mismatch draw covers both codes for certain. The run starts from the DC point at code 11. When the logic moves vs_code to 27, the deck stops, steps the bench's regulator levels to code 27 with `alter` and resumes, and the logic settles the regulator for 8 word clocks (SETTLE_NEXT = 2) before the PU search. On the same sample this gave the same codes as a fresh run at code 27 from its own DC point, at tt (49 and 47) and at ss_hot (55 and 51), with pull-ups within 0.05 ohm. Both swing codes in one deck cost about the same as two decks, because the operating point is cheap. The saving comes from the two deck settings. A step down, from code 31 to code 0, does not settle in 8 word clocks (see the note on the code window with mismatch), so the dc and window benches run each code from its own DC point.

## Results

Runs of `signoff sim signoff/tahven.toml zcal --samples 0` (sample 0, no mismatch) and of dc (schematic, 2026-12-20). The runs after the change include the 32 word clocks of high-speed settle per code described in the note on the Vs overshoot.

| Bench | Before | After |
|---|---|---|
| zcal at tt, one sample | 5.3 CPU minutes | 2.6 and 2.8 CPU minutes (two runs) |
| zcal at ss_hot, one sample | not run | 3.4 CPU minutes |
| dc at tt | 17.7 CPU minutes | 7.6 and 6.7 CPU minutes (two runs) |

CPU times were taken on a machine with 6 to 7 other simulations running, and two runs of the same deck with equal point counts differed by 11 %.
