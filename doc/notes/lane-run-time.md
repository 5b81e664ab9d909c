# Lane runs outgrew the bench time-out

## What failed

The first lane_long and lane_short runs at tt (schematic) were stopped by the sign-off tool after 30 minutes, and a hand run of the same deck was stopped by its own 50-minute limit, with no figure from any of them.

## Cause

Each PSP transistor costs about 10 us per evaluation in ngspice, and the first lane held about 1,500 of them. A 40 ns piece of the lane took 355 s of CPU, about 9 s per simulated ns, with 146 time points per ns. The step was set by the switching edges, not by the step limit or the tolerances: a step limit of 25 ps instead of 10 ps, a reltol of 3e-3 and a trtol of 7 for the XSPICE devices each left the run time within 5 % (12 ns pieces, tt). The runs also simulated a fixed 200 ns of bring-up, although high speed came on after about 70 ns.

## Fix

- tx_predrv went from 280 to 164 transistors a side.
- The idle replica and comparator are kept out of the lane level, and only the calibration benches instantiate them.
- The logic wrapper writes four registers after one power-on clock, and raises finished 20 word clocks after high speed comes on, where the deck stops the transient.
- The lane benches may take 60 minutes.

A lane run now covers about 190 ns. The first complete run (long channel, tt, codes 49 and 47) gave 64.8 mV, 0.68 UI and no error in 254 bits, in about 35 CPU minutes.
