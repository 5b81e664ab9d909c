# Channel skin-effect fit

## What failed

The first skin fit matched the branch resistance to a pure Rskin·sqrt(f) from 1 MHz upward. With the first ladder lengths (100, 240 and 120 ps for pair, board and flex), the branches carried an internal inductance of 10 to 40 times the ladder's own inductance at low frequency, and the odd-mode impedance of the ladders read 150 to 330 ohm near 8 MHz. This was seen by evaluating `ladder_values` and `series_impedance` in `model/channel.py` (no bench run).

## Cause

A pure square-root resistance implies an internal reactance equal to the skin resistance at every frequency, so the internal inductance grows without bound as the frequency falls. A real conductor stops following the square root once the skin depth exceeds the conductor thickness. The short ladders make it worse, because they hold the loss of the whole line in a fraction of its inductance.

## Fix

The branches are fitted to the rise of hypot(Rdc, Rskin·sqrt(f / 1 GHz)) over Rdc, the dielectric fit starts at 100 MHz, and the ladders were lengthened to 150, 500 and 250 ps. The internal inductance fell to 3.6 to 15 times the ladder's inductance at the first lengths, and lower at the new ones. The remaining low-frequency rise of the ladder impedance is listed under the limitations of the channel models.
