# Channel bench refused for its missing supply

## What failed

The first whole signoff run on a clean clone (2026-12-20) gave an error on the three channel rows. The channel deck never used {vdd}, which every corner sets, and the rows give no reason for a circuit without a supply.

## Cause

The channel bench holds only the board ladders, the pad capacitors and the receiver termination. It has no kit device and no supply, so no corner bears on it. The limits copy cannot carry that reason, because the rows come from the locked limits.

## Fix

The channel bench is now a command (``bench/channel_post.py --run``). It runs ``bench/channel.sp`` in its run folder, reads the figures as before, and states with no_corners why no corner applies. The figures did not change (3.00 dB, 14.01 dB and 0.87 % in the CI run of 2026-12-20).
