# Statistical eye model

The model takes every parameter from block simulations at the corner and builds the eye at the receiver pads in Python. `bench/model.py model` runs the block decks of `model/blocks.py` through the corner's header and netlist, the calibration of `model/calibration.py` (tx_ctrl in Icarus against the replica and comparator tables), and then the pulse response and the statistical eye of `model/eye.py`. Each lane bench (`bench/lane.py`) runs the block decks that its own comparison needs and compares the model's eye over its bits with its lane's (`model/compare.py`).

## Block simulations

Each deck simulates only what one parameter needs. The driver decks use the codes that the logic held against the model at the same corner.

| Deck | Circuit | Parameter |
|---|---|---|
| regulator | tx_vreg, loaded by 200 ohm and by 106 ohm, codes 0, 11, 27 and 31 (.dc over a code index) | Vs at each code, its load step, Vs noise (.noise) |
| levels | both tx_predrv and tx_drv sides, pads and the 100 ohm / 250 fF receiver, Vs held at the regulator's level (.dc over a state index) | differential level of a transition bit and of a repeated bit at every k of code 27 and at k = 0 of code 11, PU and PD resistance at the driving point, pad noise (.noise) |
| legs | one tx_drv with all main PU legs on and one with all main PD legs on, pad swept from 0 to Vs | resistance of each side's PU and PD against leg code, at Vs/2 and at the driving point |
| edge | side p's tx_predrv and tx_drv on tx_vreg, side n's tx_drv holding a zero, pads and receiver, one long one sent | pad rise and fall (20 to 80 %), EMF edge |
| mux | tx_mux41 clocked by tx_clkbuf (tx_clkdiv in reset as the load on ck90), 0x55AA repeated, both pre-drivers as its load | differential edge offset of each window and direction (the serialiser's deterministic jitter) |
| runs | the mux deck's circuit sending one PRBS7 period | delay of the differential edge at dm and dmb against the run of equal bits before it, 1 to 6 bits and 7 or more |

The states of the levels deck drive the pre-drivers' data inputs, so a slip in tx_predrv reaches the de-emphasis levels. Vs is held at the regulator's level under the 200 ohm load, because the 199 pF decap averages the driver's load over many bits and the regulator moves by only 0.1 mV between the two loads.

## Pulse response

The driver is a Thevenin source per side. Its differential EMF for a symbol a(n) of +1 or -1 is main x a(n) + post x a(n-1), where main - post and main + post are the transition and repeated-bit levels of the levels deck scaled by (100 + 2R)/100. R is the mean of the PU and PD resistance at the driving point. The EMF edge is a raised cosine whose length is fitted so that one side's step into the lumped pads and receiver rises 20 to 80 % in the mean of the pad rise and fall that the edge deck measured. The driver's own capacitance is therefore folded into the edge, and the pad sees 200 fF plus the 20 fF route of tx_drv.

`model/channel.py` builds the same RLGC lines as the ngspice ladders. The receiver voltage over the EMF is S21 (1 - gs) / (2 (1 - S11 gs)) with gs = (R - 50) / (R + 50), taken on 131,072 points of 1 ps, so that the tail of the long channel has decayed before the FFT wraps.

## Statistical eye

The level of a one sampled at offset t from the pulse centre is the main cursor plus each other cursor k times a random +1 or -1, plus Gaussian noise. The 24 largest cursors are convolved exactly on a 2,048-bin grid, and the remaining cursors join the noise as one Gaussian with their summed variance. The distributions at each offset are mixed over the jitter. Each window offset of the mux deck is paired with each run delay of the runs deck, and a pair is weighted by the odds of its run in random data (1/2 for a run of one bit, 1/4 for two, down to 1/64 for six and 1/64 for seven or more). Every pair is then spread by the random jitter. An error is a one sampled below 0 V, and the zero's side mirrors it. The eye height at 1e-12 is twice the largest 1e-12 quantile of a one's level over offset, and the eye width and timing margin are the span of offsets where the error rate stays at or below 1e-12.

The model assumes the following. Transmitter jitter is applied as a shift of the sampling instant. The random jitter of the bench phases, which stand in for the SoC's clock, is assumed to be 1 ps rms, because the transistors are silent in transient. The noise is the .noise figure of the driver legs and termination at the pads plus the regulator's Vs noise scaled by the differential level over Vs, both integrated from 1 MHz to 20 GHz at the pads with no channel, which overstates it at the far end. The post input (dp) is taken to switch with the main input. The run delay is mixed in as if it were independent of the ISI, although in the data a late edge always follows a long run, which the compare bench's waveform keeps and the statistical eye does not.

## Results

Figures from the model bench on 2026-12-20 (model, block parameters from the schematic), LONG_K = 13. Every figure comes from the runs made after the runs deck was added (`signoff sim` of the model bench alone, at each corner).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cal_word_clocks (worse of codes 11 and 27) | 49 | 59 | 38 |
| Held PU/PD codes, code 11 | 45/45 | 50/49 | 41/41 |
| Held PU/PD codes, code 27 | 48/45 | 54/49 | 42/40 |
| PU/PD at Vs/2, code 27 | 48.8/48.7 ohm | 50.2/49.8 ohm | 48.9/49.0 ohm |
| PU/PD at the driving point, code 27 | 48.9/48.7 ohm | 50.5/49.8 ohm | 48.9/49.0 ohm |
| Vs at code 27 (200 ohm load) | 398.7 mV | 398.8 mV | 398.7 mV |
| De-emphasis at k = 13 / 15, code 27 | 7.59 / 9.58 dB | 7.62 / 9.41 dB | 7.69 / 9.37 dB |
| Pad rise / fall, 20 to 80 % | 92.0 / 68.0 ps | 95.1 / 66.6 ps | 89.4 / 74.2 ps |
| EMF edge, 0 to 100 % | 183 ps | 185 ps | 188 ps |
| tx_mux41 deterministic jitter, peak to peak | 0.061 UI | 0.107 UI | 0.042 UI |
| dm edge placement, peak to peak | 0.113 UI | 0.192 UI | 0.069 UI |
| Run delay after 1 / 2 / 4 / 6 bits | -1.6 / -4.2 / 16.5 / 21.6 ps | -8.6 / 1.2 / 28.8 / 35.5 ps | -0.4 / -3.9 / 11.5 / 15.3 ps |
| Run delay, peak to peak | 0.062 UI | 0.106 UI | 0.046 UI |
| Window offsets with run delays, peak to peak | 51.4 ps | 88.7 ps | 36.9 ps |
| Noise at the pads, assumed rms | 173 uV | 175 uV | 165 uV |
| Random jitter, assumed rms | 1 ps | 1 ps | 1 ps |
| long_eye_height_mv (k = 13, 1e-12) | 64.8 | 56.9 | 66.4 |
| long_eye_width_ui, timing_margin_ui (1e-12) | 0.600 | 0.509 | 0.635 |
| Best k of the sweep (k = 12 / 13 / 14 / 15) | 13 (63.0 / 64.8 / 62.7 / 59.3 mV) | 13 (54.8 / 56.9 / 56.8 / 54.4 mV) | 13 (64.4 / 66.4 / 65.1 / 61.2 mV) |
| short_eye_height_mv (code 11, k = 0, 1e-12) | 137.6 | 133.7 | 139.3 |
| long_eye_flat_lf_mv (k = 13) | 55.2 | 49.9 | 56.8 |

Every corner meets the stretch timing margin of 0.25 UI with the noise and jitter above. Before the run delays were added, the eyes were 67.8, 64.4 and 68.1 mV on the long channel and the timing margins 0.657, 0.609 and 0.676 UI (tt, ss_hot, ff_cold). The run delays cost most at ss_hot, where k = 14 comes within 0.2 mV of LONG_K. At ss_hot with k = 15 the model gives 54.4 mV, where the first CI run of lane_long (schematic, k = 15, codes from the transistor calibration) gave 59.1 mV. The plots `doc/plots/stat_eye_long_tt.png` (contours of a one's inner level at 1e-3 to 1e-12) and `doc/plots/bathtub_long_tt.png` come from the tt run of the model bench made after the run delays were added (`signoff sim`, 2026-12-20).

The flat variant of the long channel keeps 14.0 dB at 1.2 GHz with 0.41 dB at 10 MHz (a tenth of the DC resistance, a fifth of the skin resistance and a loss tangent of 0.22). Its eye at k = 13 is about 11 mV lower than the board model's, because the de-emphasis that cancels the ladder's low-frequency loss then overshoots. This figure gates nothing.

The bench takes about 8 CPU minutes a corner. At ff_cold the calibration (replica sweeps, comparator offset and the logic in Icarus at both codes) took 72 s, the mux deck 54 s, the runs deck about 5 minutes, the other decks 23 s and the eyes about 35 s.

## Numerical limits

The voltage grid resolves about 0.1 mV on the long channel, and the quantile can read up to two bins low, so the model's eye errs low by up to about 0.4 mV. The offset grid is 1/128 UI. The FFT that convolves the cursors leaves a rounding floor of about 1e-15 a bin, which summed over the grid reached 6e-13 and pulled the 1e-12 contour inwards by several bins in a test with one cursor. Values under 1e-14 a bin are therefore dropped, which can lose at most about 1e-13 of tail mass beyond the 1e-12 contour.
