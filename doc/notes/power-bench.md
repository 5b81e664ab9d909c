# Power bench

The power bench (`bench/power.py`, bench `power` in `signoff/tahven.toml`) measures the lane in its two parked states and on the way into them, on the whole-lane deck of the lane benches. Each corner first runs the logic's calibration against the model, as the lane benches do, and uses the held PU and PD codes at swing code 27 with the legs that tx_deemph gives at LONG_K. tx_mux41, tx_clkbuf and tx_drv are simulated from their extracted netlists, and every other block from its schematic.

tx_lane takes `park` as a port that drives the park input of both pre-drivers. Every other lane bench holds it low through 200 ohm.

## Parked states

One deck holds the lane with its pads, the long channel and the bench receiver, with every control from a bench level behind 200 ohm. hs_en is low and park is high in both states. ser8 is held at 0 and the leg code inputs at the held legs.

| State | vreg_en | bleed | Regulator code |
|---|---|---|---|
| Standby | high | low | 27 |
| Sleep | low | high | 27 |

The four phases run for two periods from their quadrature start and then stop between the rising edges of ck90 and ck180, with ck0_in and ck90_in high and ck180_in and ck270_in low, behind the phase sources' 50 ohm. The run goes on for 20 ns after the stop, and every figure is the time average over its last nanosecond. The deck runs each state at 25 C and at 85 C (`option temp`), four transients in one ngspice session, under Gear integration.

| Figure | Meaning |
|---|---|
| standby_25c_ua, standby_85c_ua, sleep_25c_ua, sleep_85c_ua | Current from the lane's 1.2 V supply (rows: standby at most 400 uA, sleep at most 10 uA at 25 C and 100 uA at 85 C) |
| `<state>_<temp>_vref_ua` | Current from the 0.6 V reference, which is not counted in the supply |
| `<state>_<temp>_clocks_ua`, `_serialiser_ua`, `_predriver_ua`, `_regulator_ua` | The supply current split by the groups of the lane's energy split, from probes on each block's vdd pin |
| `<state>_<temp>_driver_vs_ua`, `<state>_<temp>_vs_mv` | Current that both drivers take from Vs, and Vs |
| park_mv | Largest \|pad\| of either pad over the four runs (row: at most 5 mV) |
| park_diff_mv | Largest \|padp - padn\| over the four runs (row: at most 2 mV) |

## Entry from data

The entry runs the lane deck from its high-speed DC point, as lane_long starts (long profile, LONG_K, long channel, HS_SETTLE of 1). The logic in d_cosim sends its idle word and then PRBS7. A bench stage of XSPICE flops clocked by the deck's own wclk counts words from STATUS[4]. After three PRBS7 data words it replaces the logic's ser8 by the idle word 0x3333 from the wclk edge that takes it in, with the logic's 0.2 ns output delay, and then drops hs_en and raises park. Every output of the stage reaches the lane through 200 ohm with 50 ps edges.

hs_en and park change one word clock after the wclk edge that ends the idle word, with the logic's output delay, as tx_seq changes them. ser8 takes a second idle word meanwhile. The idle word's last bit leaves tx_mux41 3.79 ns after the edge that ends it (`PIPELINE`), so the pads carry the whole idle word and the first 7 bits of the second before the cut. The bench finds the idle word's end on dm - dmb, checks that the bits sent up to the cut are the idle pattern, and prints the offset between the fall of hs_en at the lane and the nearest crossing of dm - dmb as entry_cut_offset_ps.

| Figure | Meaning |
|---|---|
| entry_bit_errors, entry_bits | Bits sliced at the receiver pads at the eye centre that differ from the bits sent, over the three data words, the idle word and the whole bits of the second idle word sent before the cut (71 bits). The receiver is aligned to the sent stream on the bits that arrive before the cut (row: 0) |
| entry_park_ns | Time from the wclk edge at which hs_en drops and park rises until both transmitter pads stay below 5 mV. The run must show them below it for at least 3 ns before its end, or the bench fails (row: at most 20 ns) |
| entry_pulse_mv | Largest rise of \|rxp - rxn\| above the lowest \|rxp - rxn\| reached since the cut arrived at the receiver (row: at most 20 mV) |
| entry_tail_mv | Largest \|rxp - rxn\| from the cut's arrival at the receiver to the end of the run (printed) |
| entry_next_decision_mv | The same from the decision point one UI after the last bit's (printed) |
| entry_vs_max_mv | Highest Vs after the cut (printed) |
| entry_k | k read back from the leg inputs |

The pulse is judged above the last bit's own tail. The seventh bit of the second idle word is a zero after a zero, as are the idle word's last two bits, and through the long channel the last zero decays from about 50 mV at its decision point, so \|rxp - rxn\| is still 36 mV at the end of its UI and 22 mV at the next decision point at every corner. The model's channel gives 31 and 18 mV at the same points for the same pattern, so that part is the channel's response to the last bit and not a pulse after it. A pulse of either sign that the park adds, for example from hs_en falling a bit late or one side parking later than the other, rises above that tail and is counted in full.

## Results

With the cut one word clock after the idle word's edge, as tx_seq makes it, `signoff sim` of commit 8a9d7a1 at tt gave 0 errors in 71 bits, entry_park_ns 8.33, entry_pulse_mv 4.26, entry_tail_mv 43.7, and the same parked figures as below, in 7.2 CPU minutes. The final CI run gives the three corners in the README. The table below is from the first version of the bench, which cut 3.79 ns after the idle word's edge: worktree runs of commit ee0f168 on 2026-12-23, tt and ss_hot side by side and ff_cold alone with `signoff sim -j 1 signoff/tahven.toml power`, tx_mux41, tx_clkbuf and tx_drv extracted and the other blocks schematic. The standby current is almost all the regulator's quiescent current.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Held codes PU/PD | 46/47 | 52/52 | 41/42 | |
| standby_25c_ua | 245.4 | 214.2 | 285.4 | at most 400 |
| standby_85c_ua | 237.8 | 207.3 | 280.1 | at most 400 |
| sleep_25c_ua | 0.19 | 0.13 | 0.62 | at most 10 |
| sleep_85c_ua | 0.73 | 0.21 | 3.79 | at most 100 |
| vref current in standby, 25 C (uA) | 1.27 | 1.16 | 1.41 | |
| park_mv | 0.013 | 0.0013 | 0.061 | at most 5 |
| park_diff_mv | under 1e-9 | under 1e-9 | under 1e-9 | at most 2 |
| entry_bit_errors (of 64) | 0 | 0 | 0 | 0 |
| entry_park_ns | 11.97 | 12.21 | 11.87 | at most 20 |
| entry_pulse_mv | 3.81 | 3.69 | 3.81 | at most 20 |
| entry_tail_mv | 36.1 | 36.1 | 36.4 | |
| entry_next_decision_mv | 21.8 | 21.9 | 22.0 | |
| entry_vs_max_mv | 470.1 | 479.3 | 458.8 | |
| entry_cut_offset_ps | 21.7 | -1.8 | 42.6 | |
| CPU minutes (wall minutes) | 6.5 (6.6) | 6.2 (6.3) | 8.4 (8.5) | |

After the cut both pads stay near 60 to 90 mV for about 4 ns before they fall. The bench receiver terminates only the difference, so the common mode of the channel discharges through the parked pull-downs as a wave that reflects from the open far end and returns one round trip later. With the first version's cut, entry_park_ns was made of the 3.8 ns pipeline, about 4 ns of that round trip and about 4 ns in which the returning wave decays below 5 mV. Vs rises from 400 mV to about 460 to 480 mV within the 15 ns after the cut, because the drivers' 3.8 mA load goes away at once and only the regulator's release sink takes Vs back down. A standby exit that follows soon after the entry starts from a high Vs.

## Design failures met

Stopped phases solved at the DC point. With the phases stopped from the start, the solver left a retiming pair of tx_mux41 near mid-rail, which drew 1.4 mA in standby at tt in the first run of the deck and nothing in the runs after it, whose operating point starts from the previous one. The stopped state must be one that the lane reaches in operation (Tahven lane architecture, Power states), so the phases now run two periods before they stop, and every flop is clocked into a held state first.

Slow tails after the stop. Read 2 ns after the stop, tx_mux41 and tx_clkdiv still settled by about 1 uA, which put sleep at about 1 uA at tt and ss_hot and at both temperatures (hand runs of the parked deck). The currents are read 20 ns after the stop, where sleep at tt falls to 0.19 uA at 25 C and 0.73 uA at 85 C.

Trapezoidal ringing. Under the default integration the supply current alternated by about 10 uA from step to step once the lane was static, against sleep currents under 1 uA. The parked deck runs under Gear, where the current is smooth.

Idle word cut by the pipeline. Dropping hs_en at the wclk edge that ends the idle word cuts the idle word at the pads after about 7 bits, because the serialiser holds about 3.8 ns of data between ser8 and tx_mux41's output. The first version of the bench therefore cut 3.79 ns after that edge, a time that no registered output of the logic can give. tx_seq now holds high speed one word clock longer, with a second idle word on ser8, and the bench cuts where the logic does.

## Not covered

The exits from standby and sleep run on a driver deck of their own, outside this bench. The bench does not call it yet.
