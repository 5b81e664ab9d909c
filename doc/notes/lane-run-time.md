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

## Fourth cut

Each lane bench will also run a few small block decks for the model comparison (about 5 CPU minutes), and lane_long must stay within 60 minutes of wall time, so the lane deck had to become at least 15 % cheaper with every check kept. Three cuts did it: ngspice's KLU solver in place of Sparse, high speed one word clock and one ck period earlier, and half the cells in the long ladder. The window is still two PRBS7 periods with at least 16 bits of PRBS7 history at the receiver before it, and every block, the extracted tx_mux41 and both channel ladders stay in.

The probed lane decks have since gone back to Sparse, because KLU finds no operating point for them with the extracted tx_drv and stalls at ss_hot (the note on the solver of the lane decks). The latency bench keeps KLU.

### Where a run's time goes

A run has four parts. The table gives them at tt, before and after the cut.

| Part | Before | After | What sets it |
|---|---|---|---|
| Start to STATUS[4] | 12.48 ns | 4.14 ns | The divider reset and the wclk edge that sets STATUS[4] (the second before, the first after) |
| Settling | 24 ns | 24 ns | The idle word, the pipeline, the channel and 16 bits of PRBS7 history |
| Window | 105.83 ns | 105.83 ns | 254 bits |
| Tail | 1.26 ns | 1.26 ns | 2 UI past the window for the eye, and the d_cosim delay of finished |
| Whole run | 143.6 ns | 135.2 ns | |

Before the cut, the divider reset fell at 3.05 ns and wclk first rose at 5.6 ns. The wrapper wrote four registers at boot and TEST on the first wclk edge, where the sequencer left SETTLE (0) for HS_WAIT, and STATUS[4] rose on the second edge. The driver stood still at the DC point all that time. Now the reset falls at 1.38 ns, in the first ck90 pulse at the same point of the cycle, and the boot clock also writes TEST, so the sequencer reaches HS_WAIT before wclk runs and STATUS[4] rises on the first wclk edge. The words after STATUS[4] are unchanged: the idle word, then PRBS7 from its seed. STATUS[4] now rises at 4.32 ns at ss_hot and 4.02 ns at ff_cold.

The settling is as short as the bits allow on the long channel. The first PRBS7 bit leaves ser8 11.4 ns after STATUS[4] at every corner (the idle word and the logic's own latency). It reaches the receiver 4.8 ns later on the long channel, so the 16 bits of history end 22.9 ns after STATUS[4] at tt and ss_hot, and 24 ns leaves 1.1 ns. The short channel is 2.0 ns faster (2.81 against 4.78 ns from ser8 to the receiver at tt), so a SETTLING of 22 ns for the short profile would still leave 1 ns and save 1.5 % of lane_short. That cut was left out, because it needs a constant per profile in `bench/lane.py`.

### Where the CPU goes

The long lane deck holds 1,207 PSP transistors and 97 r3_cmc resistors, and ngspice solved 11,951 equations for it before the cut (6,405 for the short lane). The device evaluation is the largest share, and the factor and solve of the matrix came next. The table gives 10 ns pieces of the long lane at tt from t = 0 (clocks only), run two at a time. The pieces are decks from `lane_deck` with the tt header and netlist of `signoff sim`, the codes 48 and 45 and the tran line cut short, run with `ngspice -b` and `rusage all`.

| Deck | Equations | CPU | Transient load | Factor and solve |
|---|---|---|---|---|
| Before: Sparse, 5 ps cells in the long ladder | 11,951 | 130.9 s | 79.8 s | 28.8 s |
| KLU | 11,951 | 109.2 s | 68.9 s | 8.1 s |
| KLU, 10 ps cells (the cut) | 8,501 | 96.6 s | 59.9 s | 5.3 s |
| KLU, 16.7 ps cells | 7,121 | 95.2 s | 60.3 s | 4.6 s |

The ngspice load, factor and solve times are wall-clock times on a shared machine, while the CPU column is the user time of the process. The long ladder's share is the difference between the long and short lanes: over the first 20 ns it cost about 2.4 s of transient time per simulated ns out of 10.3 s. Going beyond 10 ps cells saves little more, since what is left of the ladder's cost is small against the transistors.

The first 34 ns after STATUS[4] of the long lane at tt (the run to 46.3 ns before, to 38 ns after) show the cut as a whole on this machine:

| Piece of the long lane, tt | Simulated | CPU | Time points | Iterations |
|---|---|---|---|---|
| Before the cut | 46.3 ns | 624.6 s | 10,276 | 33,151 |
| After the cut | 38.0 ns | 364.0 s | 8,080 | 27,253 |

After the cut, each ns after STATUS[4] costs about a third less, and 8.3 ns less are simulated. The step is set by the bench phases and the clocked blocks: 168 time points per ns with only the clocks running, and 213 to 236 with data.

### Other costs

- The calibration replica and comparator are not in the lane deck. tx_lane leaves them out since the first cut, and only the calibration benches hang them on Vs, so they cost nothing here.
- The 48 saved vectors and the d_cosim bridges were not measured on their own. They add few time points, because the logic changes ser8 once per sclk period and the legs once, at the handover, while the bench phases set about 10 breakpoints per ns.
- The operating point takes about 2,400 iterations (dynamic and true gmin stepping fail, and source stepping completes), about 2 % of a run. Skipping gmin stepping was not tried, because a latch can settle into another state by another route to the DC point.
- A first step and tstep of 10 ps in place of 2 ps, with a step limit of 20 ps in place of 10 ps, gave fewer accepted points (1,586 against 1,781 in the first 10 ns) but 253 rejected ones against 23, and no saving (76.5 against 72.4 s of transient time). This agrees with the first cut.

### Full runs

`signoff sim signoff/tahven.toml lane_short --corner tt --out build/sim_short_tt` and the same for lane_long, on commit 3fc3eb2 (2026-12-21), two at a time beside other work on the machine. The before rows are the CI run of commit 8909a6d.

| Run | Simulated | CPU minutes | Eye height | Eye width | Bit errors | Energy | Vs over the window |
|---|---|---|---|---|---|---|---|
| lane_short, tt, before | 143.6 ns | 35.4 | 141.0 mV | 0.85 UI | 0 of 254 | 4.06 pJ/bit | 196.0 to 201.7 mV |
| lane_short, tt, after | 135.2 ns | 23.9 | 141.0 mV | 0.85 UI | 0 of 254 | 4.06 pJ/bit | 196.0 to 201.7 mV |
| lane_long, tt, before | 143.6 ns | 47.3 | 76.9 mV | 0.74 UI | 0 of 254 | 5.20 pJ/bit | 387.1 to 405.7 mV |
| lane_long, tt, after | 135.2 ns | 26.1 | 77.6 mV | 0.74 UI | 0 of 254 | 5.20 pJ/bit | 387.2 to 405.7 mV |
| lane_long, tt, after but with 5 ps cells (the deck alone, codes 48 and 45) | 135.2 ns | 29.4 | 77.9 mV | 0.74 UI | 0 of 254 | 5.20 pJ/bit | 387.2 to 405.7 mV |

The CPU minutes are the bench's own, and the calibration against the model takes 0.5 of them, so the lane deck itself took 23.4 CPU minutes short and 25.6 long. The lane bench now also reports the lane deck's own CPU minutes. The before rows come from the CI machine, and the 34 ns pieces above give the saving on one machine (42 %).

The long eye height moved by 0.7 mV, and the ladder is not the cause. The same deck with 5 ps cells gave 77.9 mV, so KLU and the earlier start moved it by 1.0 mV and the 10 ps cells by 0.3 mV. The short lane, whose ladder is unchanged, gave the same figures to the digits above. The worst bit of 254 sets the eye height, and it moves by about 1 mV with the time steps, so that is the noise of this figure on the long channel. The 10 ps cells save 3.8 CPU minutes (13 %) of the long deck.

The channel rows hold with margin: `signoff sim signoff/tahven.toml channel` gives 3.0011 dB short, 14.0222 dB long (14.0054 dB with 5 ps cells) and a pulse error of 0.872 % short and 0.475 % long (0.183 % with 5 ps cells).

### In CI with the pulse select

In the CI run of commit efdd4e2 (`.ci/run` on a clean clone, 2026-12-21, seven cores for the tahven sign-off), the lane benches carried the larger tx_mux41 of the pulse select and the block decks of their own comparison. Every lane bench started at once, and lane_long at ff_cold, the longest, finished 41 minutes after it started, inside the hour that the plan allows.

| Bench, CPU minutes (lane deck, block decks) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long | 35.9 (29.0, 6.2) | 31.2 (24.4, 6.2) | 40.2 (33.3, 6.3) |
| lane_short | 32.6 (26.1, 6.0) | 30.2 (23.7, 5.8) | 36.6 (30.1, 6.0) |

The lane decks cost 11 to 13 % more than the fourth cut's runs at tt, because the pulse select adds 92 devices and 250 fF of wiring to tx_mux41.

The other command benches of the same run took these CPU minutes. Each bench prints its own `cpu_minutes` (ngspice with one thread, and the bench's own Python and Icarus), and a lane bench also prints `lane_cpu_minutes` and `block_cpu_minutes`, which the table above gives in brackets. Every bench runs one ngspice at a time, except the dc bench, which runs its calibrations two at a time.

| Bench, CPU minutes | tt | ss_hot | ff_cold |
|---|---|---|---|
| zcal, one mismatch sample with both swing codes | 2.9 to 3.9 | 3.4 to 4.3 | 2.3 to 3.0 |
| dc, four calibrations | 12.4 | 10.6 | 8.2 |
| model | 10.6 | 10.0 | 10.2 |

The whole CI run took 76 minutes from the start of `.ci/run` (06:51 to 08:08). The tahven sign-off spent 55 minutes on the rows and 20 on the faults, with 346 CPU minutes in the command benches of the rows, on seven cores. tx_mux41's own sign-off ran beside it on one core. lane_long at ff_cold, the longest bench, took 41 minutes of wall time against its 75-minute time-out. The run ended in SIGNOFF OPEN for tahven, with every failing row on the pending list, and in SIGNOFF PASS for tx_mux41.

### After the logic's word register was removed

tx_ser16 now takes data_in into ser8 at the wclk edge, where it used to take the registered word half a word clock later, so every bit leaves ser8 3.33 ns earlier after STATUS[4]. SETTLING went from 24 to 21 ns and HANDOVER from 7.2 to 3.9 ns by the same amount, which keeps the 16 bits of history and about 1.4 ns to spare. `signoff sim signoff/tahven.toml lane_long --corner tt` on commit 928fe16 (2026-12-21, lane with tx_mux41 extracted, seven other simulations on the machine) gave 77.9 mV, 0.76 UI and 0 errors in 254 bits, 5.78 pJ/bit, Vs from 387.5 to 405.6 mV and a model error of 1.8 %. STATUS[4] rose at 4.15 ns, the window opened at 25.15 ns, and the first compared bit left ser8 4.86 ns before it reached the receiver. The bench took 43.6 CPU minutes (34.7 in the lane deck, 8.2 in the block decks), more than the CI run's 35.9 because the machine was fully loaded.

### CI run of commit e2e6064

In the CI run of commit e2e6064 (`.ci/run` on a clean clone from 13:14 on 2026-12-21, seven cores for the tahven sign-off), every lane row was met: long eye 77.9, 75.8 and 78.0 mV and 0.76, 0.74 and 0.77 UI at tt, ss_hot and ff_cold, short eye 142.9, 140.5 and 144.2 mV, 0 errors in 254 bits on both channels, energy 5.78 and 4.63 pJ/bit at tt, and a model error of at most 2.3 %. The lane benches took these CPU minutes, with the lane deck in brackets. lane_long at ss_hot and lane_short at tt ran their decks twice, because the deck with supply probes stopped at 3.05 and 5.97 ns (the note on the lane's energy by block).

| Bench, CPU minutes (lane deck) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long | 41.9 (32.9) | 39.5 (30.6) | 50.3 (41.3) |
| lane_short | 41.7 (32.7) | 36.6 (27.8) | 45.5 (36.5) |

lane_long at ff_cold ended 53 minutes after the run started. signoff starts the benches in the order of the rows in the limits file, so the 24 zcal samples ran beside the lanes, and dc, latency, model, the hand-off, the flow and the other benches only started after 50 minutes. At 14:17, 63 minutes in, dc and latency were running and the faults were still to come, so this run will take about 105 minutes, over the 90 that the plan allows. The latency bench (about 14 CPU minutes a corner), the hand-off bench (3) and the flow (16 on one core) added about 70 CPU minutes to the rows, and the lane decks cost 10 to 20 % more CPU than in the run of commit efdd4e2 on a machine with eight simulations at once.
