# Receiver sampler

rx_samp is a StrongARM latch with a PMOS input pair, its latch nodes reset low while ck is low, followed by an output stage that holds q and qb for a whole 600 MHz period. Four of them, one on each phase, take the front end's output. q rises after a rising ck when inp is above inn.

## Design

ck is inverted once (ckb), and ckb switches the 8u tail on and the four 0.3u resets off. The 24u/0.2u input pair charges xa and xb from ltail. Once one of them passes the threshold of its PMOS cross device, la and lb rise and the cross-coupled PMOS and NMOS pairs regenerate. The tail is small on purpose: it keeps the pair in moderate inversion, where gm/I and so the gain of the first phase are high, which divides the latch's own offset. The pair's L is 0.2u because the kit draws L mismatch as 2 nm whatever the width, which is 1.5 % of the current at L = 0.13u.

Each output is driven straight from the latch. q is pulled up through setb (la inverted) and pulled down by lb, and qb the other way round, so every output edge is one or two gates after the latch. A weak pair of cross-coupled inverters with L = 0.3u keeps q and qb through the reset half, when la and lb are both low.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Input from rx_ctle, common mode 0.20 to 0.40 V |
| ck | in | One of the four 600 MHz phases, the sampler decides on its rising edge |
| trim0..trim4 | in | Offset trim code, 0 to 31, static |
| q, qb | out | Decision, held from about 400 ps after the rising ck to the next one |

## Offset trim

The trim is a second, small pair (0.6u/0.2u, 1/40 of the input pair) from ltail to xa and xb. Its gates sit at ta = vdd x code / 64 and tb = vdd x (31 - code) / 64, made by two 5-bit R-2R ladders of rppd (R = 100 kohm) from the buffered bits and their inverses, each halved by a load of R to vss and held by 37 fF of cap_cmim against the kick through the trim pair. Both gates are near 0.3 V at the middle, so the trim pair works where the input pair does. A higher code raises the trip point, every step of the code moves it the same way, and the middle (15.5) is zero trim. The ladders draw about 20 uA at tt.

The logic's search runs with the inputs shorted. It starts at code 16, reads one decision, steps by one code towards the side that moves the trip point through zero, and holds the first code at which the decision changes. The offset left is then at most one step.

## Load

The bench loads q and qb each with what a retiming latch of rx_des84 would present: a clocked inverter's gates as in tx_mux21 (1u PMOS, 0.5u NMOS) and 10 fF of route. The inputs are driven through 500 ohm a side, about the front end's output resistance. One sampler loads each input with 26 fF while ck is low and 62 fF after a decision, 5 fF of route included (hand AC run at tt, schematic), so four samplers put 100 to 250 fF on each output of rx_ctle.

## Bench

bench/rx_samp.py runs one ngspice run for each corner and mismatch sample. All searches run in one control block, so the run keeps its mismatch sample across them.

1. The linear search at 0.30 V gives the trim code.
2. Bisections of the differential input (11 steps over 40 mV each way, 40 uV at the end) give the trip point at the middle code (offset_before_mv), at the held code (offset_after_mv, its magnitude) and at codes 0 and 31 (trim_range_mv, the smaller of the two spans from the middle code, and trim_step_mv).
3. At 0.20 and 0.40 V, the trip point with the 0.30 V code is bisected (offset_window_mv, the larger magnitude), and the search is run again at that common mode.
4. At 0.20, 0.30 and 0.40 V, with the code held at that common mode, the input alternates between -5 and +5 mV at every decision. clk_to_q_ps is the worst of q and qb, rising and falling, from ck at 50 % to the output at 50 %, at 0.20 and 0.40 V. A wrong decision is printed as a whole period.
5. undecided counts the decisions in the searches whose outputs were less than half the supply apart when read, 0.75 ns after the rising ck. They are expected where a bisection brings the input within tens of microvolts of the trip point, and the bench takes the sign of q - qb. At ss_hot there are 14 to 20 of them a run, and 0 to 1 at tt and ff_cold. The bench does not record which steps they come from.
6. energy_pj_bit is the charge from vdd over four periods at 0.30 V, with a decision that flips every period, plus the charge into the ck pin, times vdd, divided by four. Each sampler decides once every 4 UI, so this is the energy per bit of all four.

## Results

Every figure comes from `signoff sim -j 2 signoff/rx.toml rx_samp --samples 8` at each corner, on the schematic, at commit bb035ef (2026-12-23). The figures give the range over the 8 samples.

| Figure | ss_hot | tt | ff_cold | Limit |
|---|---|---|---|---|
| Offset before the trim, sigma of 8 samples | 5.17 mV | 6.44 mV | 8.00 mV | at most 5.5 mV (a quarter of the 22 mV trim span) |
| Offset after the trim | 0.10 to 1.46 mV | 0.18 to 1.58 mV | 0.18 to 1.89 mV | at most 2 mV, every sample |
| Trim span from the middle code, smaller side | 22.4 to 23.9 mV | 25.1 to 26.8 mV | 28.6 to 31.4 mV | at least 4 sigma |
| Trim step | 1.49 to 1.59 mV | 1.67 to 1.78 mV | 1.90 to 2.09 mV | about 1 mV |
| Offset at 0.20 or 0.40 V with the 0.30 V code | up to 6.8 mV | up to 7.0 mV | up to 6.6 mV | printed |
| Clock to output, 5 mV, window ends | 525 to 570 ps | 362 to 392 ps | 259 to 275 ps | at most 417 ps |
| Energy per bit of four samplers | 0.23 to 0.24 pJ | 0.27 to 0.28 pJ | 0.31 to 0.33 pJ | 0.3 pJ at tt |
| CPU of one sample's run | 0.37 to 0.49 min | 0.40 to 0.59 min | 0.31 to 0.43 min | well under 1 min |
| CPU of the 8 samples | 3.3 min | 3.8 min | 2.9 min | |

A whole corner of 8 samples took 92 to 121 s of wall time on two cores.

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

### Clock to output at ss_hot (unmet)

At ss_hot the latch nodes rise together to about 0.5 V, where the NMOS cross pair barely conducts, and they part slowly. Three attempts are recorded.

| Attempt | Clock to output at ss_hot, 0.40 V | Untrimmed sigma at tt |
|---|---|---|
| First cut, NAND output latch | 546 ps (no mismatch) | 7.5 mV |
| Direct output drive, 16u/0.13u pair, 24u tail, 8u/4u clock inverter | 448 ps (no mismatch) | 12.3 mV |
| This design, 24u/0.2u pair, 8u tail | 525 to 570 ps (8 samples) | 6.4 mV |

A wider pair, tail or cross pair moved the delay by under 10 %, and every step that made the decision faster raised the offset. The budget of 417 ps is still missed at ss_hot by about 150 ps, and is met at tt and ff_cold.

## Open items

- Clock to output at ss_hot: 570 ps against 417 ps.
- Untrimmed offset sigma: 6.4 mV at tt and 8.0 mV at ff_cold against 5.5 mV. The trim span covers 3.9 sigma at tt and ff_cold.
- The trim step is 1.5 to 2.1 mV, against about 1 mV, because 31 steps must span 4 sigma. At ff_cold the largest offset after the trim is 1.89 mV.
- The offset moves by up to 7.0 mV over the window with a fixed code.
- Energy is 0.31 to 0.33 pJ/bit at ff_cold, within the budget at tt.
