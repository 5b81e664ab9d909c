# Calibration ran before Vs had risen

## What failed

The first zcal run at tt (schematic, first-cut tx_vreg, SETTLE of 8) held codes 41 and 45, and the bench read 54 ohm at the 200 mVppd code. The waveforms showed why: Vs was still below 10 mV when the settle step ended, it fell further when the replica turned on, and the whole PU search ran with Vs between 20 and 60 mV instead of 200 mV. The search still ended, because the comparison with Vs/2 is ratiometric, but it ended on the leg's behaviour at the wrong voltage.

## Cause

The first-cut regulator's loop was slow. Its amplifier charged a 40 pF lag network and a 1:50 mirror before the pass device moved, so Vs took over 150 ns to start rising from the power-on state and drooped by 275 mV under the replica's 6 mA step.

## Fix

tx_vreg was redesigned with the decap as the dominant pole and a fast gate drive (see the note on the second design). The rerun at tt held codes 46 and 47 at the 200 mVppd code and 49 and 47 at the 400 mVppd code, and read 48.7 to 49.6 ohm for the pull-ups and 46.6 ohm for the pull-downs. The zcal bench keeps tx_vreg and its decap in the deck, so a slow regulator shows up as a wrong code rather than passing unseen.
