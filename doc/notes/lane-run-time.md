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

A lane run then covered about 190 ns. The first complete run (long channel, tt, codes 49 and 47) gave 64.8 mV, 0.68 UI and no error in 254 bits, in about 35 CPU minutes.

## Second cut

About 45 ns of each run still passed before high speed came on, and each run calibrated on transistors first. The lane benches now take their codes from the logic's calibration against the model (about 1 CPU minute), start from a DC point with high speed on (see the note on the lane's DC start), and load the logic's registers in the first 100 ps. A run now covers the time to STATUS[4] (about 12.7 ns), 24 ns of settling, 254 bits (105.8 ns) and 3 more UI, about 144 ns in all, and stops there.

| Run (schematic, 2026-12-20) | Simulated | CPU minutes |
|---|---|---|
| lane_long, ss_hot, codes from the model, k = 15 | 143.8 ns | 34.6 |
| lane_long, ss_hot, codes from the model, k = 13 | 143.8 ns | 32.4 |
| lane_long, tt, codes from the model, k = 13 | 143.6 ns | 34.1 |
| lane_long, ff_cold, codes from the model, k = 13 | 143.5 ns | 38.3 |
| lane_short, tt, codes from the model | 143.6 ns | 29.2 |
| lane_short design run, tt, codes 46 and 47, 26 ns of settling | 145.6 ns | 29.4 |

The CPU minutes include the calibration against the model, and the design run had none. These runs took 12 to 16 CPU seconds per simulated ns, more than the 9 s measured on 40 ns pieces of the first lane. The window and the stop are about as short as the bits allow, so the next lever is fewer transistors, not less time.

## Third cut

With tx_mux41 extracted, the lane runs cost 10 to 16 % more CPU than on its schematic (lane_long at ss_hot 40.0 against 35.9 CPU minutes, lane_short 31.1 against 26.8, attempt 8 of the block), and the whole CI run, already at 88 minutes, would have passed its 90-minute bound. The compare bench simulated two more lanes at each corner, one PRBS7 period each, the same decks as the lane benches' apart from their stop. It now builds the lane benches' own decks, and within one sign-off run the first bench to run a deck keeps its waveforms under the run's folder, named by a hash of the deck and of every file that the deck includes or co-simulates. The other bench reads them and measures its own window: compare takes the first PRBS7 period. A lock file with the runner's process number makes the second bench wait while the first simulates, and a run that fails keeps nothing (tests/test_lane.py). A check of the two benches' hashes on the same commit at tt (`signoff sim` of lane_short and compare, stopped before ngspice) gave the same key for the short lane.

## Time-out in CI with the extracted block

The first CI run with tx_mux41 extracted (commit 376c41a, 2026-12-20) ran the tahven sign-off on eight cores beside tx_mux41's sign-off on three more. lane_long at ff_cold, which needs about 53 CPU minutes with the extracted block, passed its 60-minute time-out and was stopped, and the compare bench at ff_cold then took its place and began the same deck again. `.ci/run` now runs the tahven sign-off on seven cores and tx_mux41's on one, and the lane benches may take 75 minutes. In the CI run of commit 8909a6d lane_long at ff_cold took 57 minutes of wall time, and the whole run 72 minutes.
