# Receiver sampler

rx_samp is a static PMOS preamplifier followed by a StrongARM latch with a PMOS input pair, its latch nodes reset low while ck is low, and an output stage that holds q and qb for a whole 600 MHz period. Four of them, one on each phase, take the front end's output. q rises after a rising ck when inp is above inn.

## Design

The preamplifier is an 8u/0.2u PMOS pair, narrow because four samplers load each rx_ctle output, on a tail of about 120 uA at tt, mirrored eight times from a diode and a rppd resistor inside the cell, with rppd loads of about 5.7 kohm to vss. Its wells are tied to the tail for drain headroom at 0.40 V. Its output common mode, 0.23 to 0.27 V over the input window at ss_hot, moves little because the tail is a current source. With the 24u pair of commit ab8e435 the gain was 2.7 to 2.8 there, and the 8u pair gives less (the trim step below grew by about a third). The preamplifier divides the latch's own offset, so the latch is sized for speed.

ck is inverted once (ckb, 16u/8u), and ckb switches the 24u tail on and the resets off. The 16u/0.13u latch pair charges xa and xb from ltail. Once one of them passes the threshold of its PMOS cross device (3u), la and lb rise and the cross-coupled PMOS and NMOS pairs regenerate. While ck is low, la and lb are pulled to vss by 0.6u devices, and xa and xb are only equalized to each other by a 0.5u NMOS. They then discharge through the PMOS cross devices and start the next decision near the PMOS threshold instead of at ground.

Each output is driven straight from the latch. q is pulled up through setb (la inverted) and pulled down by lb, and qb the other way round, so every output edge is one or two gates after the latch. The inverters that make setb and rstb have 0.8u NMOS devices, so they switch below mid-supply and setb falls while la is still rising. A weak pair of cross-coupled inverters with L = 0.3u keeps q and qb through the reset half, when la and lb are both low.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Input from rx_ctle, common mode 0.20 to 0.40 V |
| ck | in | One of the four 600 MHz phases, the sampler decides on its rising edge |
| trim0..trim4 | in | Offset trim code, 0 to 31, static |
| q, qb | out | Decision, held from about 400 ps after the rising ck to the next one |

## Offset trim

The trim is a second, small pair (0.8u/0.2u) beside the latch pair, from ltail to xa and xb. Its gates sit at ta = vdd x code / 64 and tb = vdd x (31 - code) / 64, made by two 5-bit R-2R ladders of rppd (R = 100 kohm) from the buffered bits and their inverses, each halved by a load of R to vss and held by 37 fF of cap_cmim against the kick through the trim pair. Both gates are near 0.3 V at the middle, so the trim pair works where the latch pair does. Through the preamplifier's gain a code moves the trip point at the input by 1.7 to 2.5 mV, and the span of 25 to 38 mV each way also leaves room for the front end's own offset, which the trim takes out with the front end in the path. A higher code raises the trip point, every step of the code moves it the same way, and the middle (15.5) is zero trim. The ladders draw about 20 uA at tt.

The logic's search runs with the inputs shorted. It starts at code 16, reads one decision, steps by one code towards the side that moves the trip point through zero, and holds the first code at which the decision changes. The offset left is then at most one step.

## Load

The bench loads q and qb each with what a retiming latch of rx_des84 would present: a clocked inverter's gates as in tx_mux21 (1u PMOS, 0.5u NMOS) and 10 fF of route. The inputs are driven through 500 ohm a side, about the front end's output resistance. The inputs see only the preamplifier, whatever the state of ck. With the 24u pair one sampler loaded each input with 37 to 40 fF at tt, 5 fF of route included (hand AC run at 1.2 GHz with ck held low and high, schematic, commit b7993e5), and more at ss_hot through the pair's Miller capacitance (attempt 14). The design's 8u pair has a third of that gate area. The rx_ctle bench loads its outputs with the four samplers themselves.

## Bench

bench/rx_samp.py runs one ngspice run for each corner and mismatch sample. All searches run in one control block, so the run keeps its mismatch sample across them.

1. The linear search at 0.30 V gives the trim code.
2. Bisections of the differential input (11 steps over 40 mV each way, 40 uV at the end) give the trip point at the middle code (offset_before_mv), at the held code (offset_after_mv, its magnitude) and at codes 0 and 31 (trim_range_mv, the smaller of the two spans from the middle code, and trim_step_mv).
3. At 0.20 and 0.40 V, the trip point with the 0.30 V code is bisected (offset_window_mv, the larger magnitude), and the search is run again at that common mode.
4. At 0.20, 0.30 and 0.40 V, with the code held at that common mode, the input alternates between -5 and +5 mV at every decision. clk_to_q_ps is the worst of q and qb, rising and falling, from ck at 50 % to the output at 50 %, at 0.20 and 0.40 V. A wrong decision is printed as a whole period.
5. undecided counts the decisions in the searches whose outputs were less than half the supply apart when read, 0.75 ns after the rising ck. They are expected where a bisection brings the input within tens of microvolts of the trip point, and the bench takes the sign of q - qb. There are 1 to 4 of them a run at ss_hot and 0 to 1 at tt and ff_cold. The bench does not record which steps they come from.
6. energy_pj_bit is the charge from vdd over four periods at 0.30 V, with a decision that flips every period, plus the charge into the ck pin, times vdd, divided by four. Each sampler decides once every 4 UI, so this is the energy per bit of all four.

## Results

Every figure comes from `signoff sim signoff/rx.toml rx_samp --corner CORNER --samples 8` on the schematic, with the 8u preamplifier pair and the 0.8u trim pair of attempt 16 (2026-12-23, runs samp_ss3, samp_tt and samp_ff in the coordinator's run folder, main after commit 6f7cebc). The figures give the range over the 8 samples.

| Figure | ss_hot | tt | ff_cold | Limit |
|---|---|---|---|---|
| Offset before the trim, sigma of 8 samples | 3.42 mV | 4.03 mV | 4.22 mV | printed (stretch row at 5.5 mV) |
| Offset after the trim | 0.10 to 1.50 mV | 0.02 to 1.62 mV | 0.02 to 1.62 mV | at most 2 mV, every sample |
| Trim span from the middle code, smaller side | 25.5 to 26.9 mV | 27.5 to 29.9 mV | 33.2 to 37.7 mV | at least 4 sigma |
| Trim step | 1.67 to 1.82 mV | 1.81 to 2.00 mV | 2.35 to 2.46 mV | about 1 mV |
| Clock to output, 5 mV, window ends | 361 to 441 ps | 266 to 291 ps | 188 to 206 ps | at most 417 ps |
| Energy per bit of four samplers | 0.46 to 0.47 pJ | 0.58 to 0.59 pJ | 0.74 to 0.76 pJ | 0.3 pJ at tt (goal) |
| CPU of one sample's run | 0.38 to 0.46 min | 0.34 to 0.40 min | | well under 1 min |

The preamplifier draws about 140 uA from vdd in each sampler, its bias included, which is about 0.28 pJ/bit of the 0.6 at tt. At ff_cold the trim step is over 2 mV, so a sample whose offset falls just past a step can end the search up to 2.46 mV off, although none of the 8 did.

## Problems met

### Output through a NAND latch

The first cut held the decision in a NAND pair, as tx_zcal_cmp does. q then fell three gates after lb rose, and clock to output was 505 ps at tt (schematic, worktree run, no mismatch). Driving q and qb straight from the latch nodes, with a weak keeper, made both edges one or two gates long and brought tt to 373 ps.

### Trim units on the latch nodes

A switched capacitor or a switched device on xa or la moves the trip point by about 22 mV per fF (hand runs at tt, schematic). The smallest switch then gives steps of 5 to 7 mV, and 31 binary units of a longer NMOS on the cross pair made clock to output 480 to 570 ps at tt. The trim therefore went to a separate small pair on the trim voltages, which loads xa and xb equally at every code.

### Double-tail latch

A double-tail latch (a PMOS integrating stage whose outputs release PMOS switches on the latch outputs) decided 5 mV in 250 ps at ss_hot, but its offset over 8 samples at tt ranged past 40 mV in both directions (hand runs, schematic). The second stage regenerated on its own mismatch before the first stage had moved, and a later clock for the second tail left the first stage saturated at the release. It was dropped for the StrongARM.

### Offset set by L mismatch

With a 16u/0.13u pair on a 24u tail the untrimmed offset had a sigma of 12.3 mV at tt and 16.5 mV at ff_cold (bench rx_samp, 8 samples, schematic). Samples run with the mismatch of one group of devices at a time showed the pair and the PMOS cross devices at about 6 mV each. The kit's L mismatch (2 nm whatever the width) is 1.5 % of the current at L = 0.13u, and the pair's large overdrive turned it into millivolts. L = 0.2u for the pair and an 8u tail, which keeps the pair in moderate inversion, brought the sigma to 6.4 mV at tt. A longer or wider PMOS cross pair did not lower it further over 8 samples and slowed the decision.

### Offset moves with the common mode

The trim pair's gates do not follow the input common mode. At 0.40 V the input pair is weaker, so a code's trim grows by about 30 % while the untrimmed offset shrinks by about 25 %, and at 0.20 V the reverse. With the code found at 0.30 V, the offset at the window ends reaches 7.0 mV, which is more than the 5 mV timing input, and the first bench runs saw wrong decisions there. The bench therefore runs the timing at each window end with the code found there, as the logic trims at the common mode in use, and prints the offset at the window ends with the 0.30 V code as offset_window_mv. The front end holds 0.30 V by feedback.

A trim that tracks the common mode was tried in hand runs (tt, schematic, no mismatch). Binary segments of the input devices (31 units a side, gates on the inputs, drains on xa and xb, each switched in from ltail by a PMOS) move the trip point by a share of the pair's own current, so the trim follows the offset. At code 0 its trim changed by +14 % at 0.20 V and -10 % at 0.40 V against +31 % and -24 % for the ladders. The span grew more slowly than the unit width, though: 0.2u units gave 17 mV each way and 0.3u units 22 mV, and 25 mV would need about 12u of segments a side, half the pair again on each input and on xa and xb, so clock to output would be slower still. It is not in the design.

### Clock to output at ss_hot

In the latch alone, the latch nodes rose together to about 0.5 V at ss_hot, where the NMOS cross pair barely conducts, and they parted slowly. The first three attempts are in the table, and the latch alone missed the budget of 417 ps by about 150 ps.

| Attempt | Clock to output at ss_hot, 0.40 V | Untrimmed sigma at tt |
|---|---|---|
| First cut, NAND output latch | 546 ps (no mismatch) | 7.5 mV |
| Direct output drive, 16u/0.13u pair, 24u tail, 8u/4u clock inverter | 448 ps (no mismatch) | 12.3 mV |
| Latch alone, 24u/0.2u pair, 8u tail | 525 to 570 ps (8 samples) | 6.4 mV |

A wider pair, tail or cross pair moved the delay by under 10 %, and every step that made the decision faster raised the offset. The fix was a preamplifier that takes the offset off the latch, and then a latch that is sized for speed and starts nearer its decision. The attempts below are numbered on from the six problems above. The hand runs use the bench's timing input (5 mV each way, 500 ohm a side, the retiming latch load) at ss_hot without mismatch, on the schematic, in the run folder of this work (the deck generator in its hand folder). The sampler alone of commit d0ede08 gives 527 and 534 ps there at 0.20 and 0.40 V.

7. A preamplifier (12u/0.2u PMOS pair, rppd loads to vss, a mirrored tail of about 120 uA) ahead of the unchanged latch gave 521 and 523 ps. Its gain of 1.7 to 2.4 barely mattered, because the latch spent most of its time regenerating from a few tens of millivolts at la and lb, and the input pair lost control once xa and xb reached vdd. A 16u tail and a 12u/0.13u latch pair behind it gave 439 and 441 ps.
8. On that, wider PMOS or NMOS cross pairs (4u, 2u), a 32u tail or larger output drivers gave 440 to 463 ps. The regeneration time constant was about 55 ps, set by the gate load on la and lb.
9. xa and xb were reset to vss, so the tail first had to lift them through the PMOS threshold (about 50 ps). Without their resets the sampler gave 381 ps at 0.20 V, but at 0.40 V it kept the previous decision against 5 mV and needed about 20 mV to change. An equalizing NMOS between xa and xb, or a precharge from vdd through an NMOS, failed the same way while la and lb were reset by 0.3u devices. With 0.6u resets on la and lb every variant decided correctly, at 405 to 411 ps, and the equalizer with a 16u/8u clock inverter gave 398 and 401 ps. The equalizer is kept because it clears the history between xa and xb.
10. The output stage then set the last 70 to 80 ps. 0.8u NMOS devices in the setb and rstb inverters and 1u pull-downs on q and qb, with 22u preamplifier loads (common mode 0.27 to 0.31 V, gain about 2.5) and a 16u preamplifier pair, gave 361 and 364 ps. A higher preamplifier output (30u loads) slowed the latch pair. With corrected junction areas this is commit d4a994e. Its bench gave 373.5 to 414.1 ps at ss_hot, 255 to 295 ps at tt and 179 to 197 ps at ff_cold, the trimmed offset at most 1.27 mV and every row met (bench rx_samp, 8 samples, schematic, runs a7b_ss_hot, a7b_tt and a7b_ff_cold).
11. A 24u preamplifier pair, a 16u latch pair and a 24u tail gave 355 ps by hand, but sample 6 of the bench took 428 ps at ss_hot (358 to 428 ps, run a8_ss_hot). Its trimmed offset was only 0.64 mV. The cross pairs' mismatch acts during regeneration, after the input and the trim have been integrated, so it slows one sign of the input even at a trimmed zero.
12. PMOS cross devices of 3u instead of 2u, on attempt 11, lower that mismatch and, with the stronger tail, regenerate faster (346 ps by hand). The bench gave 352 to 385 ps at ss_hot, 242 to 275 ps at tt and 173 to 188 ps at ff_cold (commit b7993e5, runs a9_ss_hot, a9_tt and a9_ff_cold). The trim pair of 0.6u then moved the input by only 10 mV each way (steps of 0.65 to 0.88 mV), which covers the sampler's own 4 sigma but not the front end's offset, whose sigma is about 4 mV at its input (Receiver front end (rx_ctle), Problems met).
13. A 1.2u trim pair doubles the span to about 20 mV each way with steps of at most 1.76 mV (commit ab8e435). Every row of the sampler was met then, with the front end's bench loaded by 4 x 15 fF.

14. The rx_ctle bench then loaded its outputs with four real samplers instead of 4 x 15 fF. With the 24u preamplifier pair of attempt 13, its long-setting gain at 1.2 GHz fell from 8.18 to 2.77 dB at ss_hot (bench rx_ctle, schematic, run of main at 6f7cebc with the samplers in the deck), against the row's 6 dB. One sampler alone left 7.75 dB and 160 fF of plain capacitance a side 5.21 dB (hand runs of the same deck), so each sampler weighs more than the 37 to 40 fF measured at tt, through the preamplifier's Miller capacitance. An 8u/0.2u preamplifier pair brought the gain back to 6.69 dB at ss_hot (7.45 dB at tt, 8.09 dB at ff_cold), but with the 1.2u trim pair the trim step at the input grew to 2.4 to 2.6 mV, the trimmed offset reached 2.44 mV and clock to output 431 ps at ss_hot (bench rx_samp, 8 samples, schematic, runs samp_ss in the coordinator's run folder).
15. 27u preamplifier loads on that (gain up, common mode near 0.3 V) with a 0.8u trim pair met the trimmed offset (at most 1.82 mV) but slowed the latch pair, 446 ps at ss_hot (run samp_ss2).
16. The 22u loads with the 8u pair and the 0.8u trim pair are the design. At ss_hot the trimmed offset is at most 1.50 mV and clock to output 361 to 441 ps over 8 samples, one sample over 417 ps at 0.40 V, and at tt and ff_cold every row is met (266 to 291 and 188 to 206 ps, trimmed offset at most 1.62 mV, runs samp_ss3, samp_tt and samp_ff).

The clock-to-output row at ss_hot is therefore listed as open. The preamplifier's input can't be made smaller without costing the latch its speed, and with a larger input the front end loses its gain, so the next step is on rx_ctle's side: lower loads with more current to drive the four samplers, within its 1.5 mW budget, or a shared stage ahead of the four samplers.

The offset now moves little with the common mode. The preamplifier's tail is a current source, so the latch pair and the trim pair see the same common mode at every input common mode.

## Open items

- Energy is 0.59 to 0.61 pJ/bit at tt against the goal of 0.3, because the preamplifier's static current is about half of it. The goal is not a row.
- The trim step is 1.3 to 1.8 mV against about 1 mV, so that 31 steps also cover the front end's offset. The largest offset after the trim is 1.31 mV.
- The smaller trim span at tt (19.8 mV) covers 7.7 sigma of the sampler alone. How much of it the front end's offset takes is judged once the trim runs with rx_ctle in the path.
- Clock to output misses 417 ps at ss_hot in one sample of 8 (441 ps at 0.40 V), after attempts 14 to 16. The spread comes from the cross pairs' mismatch, which the trim does not take out.
