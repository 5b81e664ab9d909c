# Latency bench

The latency bench (`bench/latency.py`, bench `latency` in `signoff/tahven.toml`) measures the time from the wclk edge that takes in a marked word to the differential crossing at the transmitter pads that starts its bit 0. It runs the whole lane on transistors with the logic in d_cosim, once for each profile, and prints the worse profile as `latency_ns` for the row `latency` (at most 20 ns, target 10 ns).

## How it measures

For each profile the bench takes the held codes from the logic's calibration against the model, finds the DC split of the logic's legs from a run of the wrapper alone, and runs the deck of the lane benches (`lane.lane_deck`) from that DC point with high speed on. The long profile runs code 27 at k = LONG_K into the long channel, and the short profile code 11 at k = 0 into the short channel. tx_mux41 is extracted and the other blocks are simulated from their schematics.

With `MARK_WORDS` defined, cosim_lane writes TEST = 0 at boot, so tx_ctrl sends data_in once the idle word is out. A register in the wrapper drives data_in on wclk with 200 ps of delay, which stands for the clock-to-output of the chip's logic. It holds zeros, except that the word 0x0001 is presented after the first wclk edge that follows the edge setting STATUS[4]. The wrapper's `mark` output is high while data_in holds that word. The pads therefore carry the idle word, one word of zeros, and then the lone bit 0 of the marked word followed by zeros.

| Time | Definition |
|---|---|
| Taking edge | The rising crossing of wclk (tx_clkdiv's output, at vdd/2) at which mark is high. Exactly one edge must qualify |
| Crossing | The first rising zero crossing of v(outp) - v(outn) after the taking edge |
| Latency | Crossing minus taking edge |

The bench fails unless the bits around the crossing are right:

- The differential is below zero from the taking edge, or from 16 UI before the crossing if that is earlier, up to the crossing, and below -20 mV until 0.5 UI before it.
- The bit is 1 UI wide within 0.25 UI, up to the next falling zero crossing, and reaches 20 mV.
- The differential stays below zero from that fall to the end of the run (at least 2 UI), and below -20 mV from 0.5 UI after the fall.

The first idle bit after STATUS[4] gets the same checks as a pulse 2 UI wide, because 0x3333 starts with two ones. Its crossing gives the time from STATUS[4] to the pads.

The idle word ends in two zeros, so every bit between the taking edge and the crossing is a zero for a latency of up to 18 UI (7.5 ns). A longer latency puts a pulse of the idle word into that span and fails the checks. To measure one, raise `MARK_WORDS` and `SPAN` in `bench/latency.py`. The run stops 9 ns after the taking edge (`SPAN`), where the wrapper's finished output rises, so each profile simulates about 27 ns.

The d_cosim output delay stands for the routed sclk-to-ser8 delay of the logic at each corner. The lane benches keep 0.2 ns.

| Corner | Logic delay | Taken from |
|---|---|---|
| tt | 0.47 ns | typical corner, maximum |
| ss_hot | 0.74 ns | slow corner, maximum |
| ff_cold | 0.28 ns | fast corner, minimum |

These are the flow bench's figures for the routed logic of commit bb56954 (sclk_to_ser8_max_typ_ns, _max_slow_ns and _min_fast_ns, `signoff sim` of 2026-12-21), rounded to 10 ps. The results below were run with provisional delays of 0.40, 0.60 and 0.25 ns. A run at ss_hot with 0.79 ns (the figure of an earlier routing, commit a6a3174) gave 4.162 ns on the long profile, with the marked bit on ser8 0.834 ns after the taking edge and captured right. The CI run gives the figures with the routed delays. When the flow changes, update the table `LOGIC_DELAY` at the top of `bench/latency.py` from the flow bench's figures.

Besides the latency figures, the bench prints per profile the times after the taking edge at which the marked bit reaches ser8_0, q0 of tx_ser84 and dm - dmb of tx_mux41 (`ser8_ns`, `q0_ns`, `dm_ns`), the time from the wclk edge that sets STATUS[4] to the first idle bit at the pads (`status_edge_to_idle_ns`) and the same from the STATUS[4] output (`status_to_idle_ns`). Run it with `signoff sim signoff/tahven.toml latency --corner tt --out build/sim-latency`.

## Results

These are worktree runs of 2026-12-21 of the bench of commit 48ac191, on the RTL after the pipeline cut, with tt and ss_hot run side by side and ff_cold alone. The lane is simulated from its schematic with tx_mux41 extracted. Earlier runs of the same RTL on commits 2532dcd and bc1579b, without the profile check at the crossing, gave the same times to the digits below. So did a tt run on commit d7ce9c8, where the lane deck places tx_lane's blocks at the top level for the energy probes (13.7 CPU minutes).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Held codes PU/PD, long | 46/44 | 52/49 | 41/40 |
| Held codes PU/PD, short | 44/44 | 49/48 | 40/40 |
| Taking edge (ns) | 17.259 | 17.452 | 17.131 |
| Crossing, long (ns) | 21.309 | 21.614 | 21.099 |
| Crossing, short (ns) | 21.331 | 21.637 | 21.120 |
| latency_ns_long | 4.050 | 4.162 | 3.968 |
| latency_ns_short | 4.072 | 4.185 | 3.989 |
| latency_ns | 4.072 | 4.185 | 3.989 |
| Marked bit width, long/short (UI) | 1.049/1.032 | 1.064/1.041 | 1.044/1.026 |
| ser8_0, q0, dm after the taking edge (ns) | 0.436, 2.454, 3.791 | 0.644, 2.426, 3.808 | 0.284, 2.470, 3.774 |
| Simulated per profile (ns) | 26.7 | 27.1 | 26.4 |
| status_edge_to_idle_ns, long/short | 4.066/4.072 | 4.181/4.185 | 3.982/3.989 |
| latency_cpu_minutes | 14.4 | 14.1 | 15.8 |

The three corners add about 44 CPU minutes to a sign-off run. Both profiles take the same path to the pads, and the short one crosses 21 to 23 ps later at every corner. The logic delay moves ser8_0 by 0.36 ns from ff_cold to ss_hot, but q0 by only 44 ps, because tx_mux21 captures on the ck300 rising edge, not on the data.

## Before and after the pipeline cut

Before the cut, tx_ctrl registered the word on wclk and tx_ser16 took it into ser8 on the sclk edge half a word clock later. Now ser8 takes data_in at the sclk edge that coincides with the taking edge. The before run is the bench of commit c08896b at tt on the RTL before the cut. A latency of 7.4 ns is longer than the 18 UI that one word of zeros covers, so that run presented the marked word one word clock later (`MARK_WORDS` = 2) and ran 10 ns past the taking edge. It printed no time from the wclk edge of STATUS[4] yet, and that row was measured with the present bench's functions on its waveforms. The after run is the tt run above. Both are worktree runs of 2026-12-21.

| Figure at tt | Before | After |
|---|---|---|
| Clocked stages from data_in to the pads | word register (wclk), ser8 (sclk), tx_mux21 (ck300), tx_mux41 retiming (ck270 for bit 0) | ser8 (sclk), tx_mux21 (ck300), tx_mux41 retiming (ck270 for bit 0) |
| ser8_0 after the taking edge (ns) | 3.769 | 0.436 |
| q0 after the taking edge (ns) | 5.788 | 2.454 |
| dm - dmb after the taking edge (ns) | 7.124 | 3.791 |
| Taking edge (ns) | 23.926 | 17.259 |
| Crossing, long/short (ns) | 31.309/31.331 | 21.309/21.331 |
| latency_ns_long | 7.383 | 4.050 |
| latency_ns_short | 7.405 | 4.072 |
| latency_ns | 7.405 | 4.072 |
| wclk edge of STATUS[4] to the first idle bit, long/short (ns) | 7.399/7.405 | 4.066/4.072 |
| STATUS[4] output to the first idle bit, long/short (ns) | 6.971/6.977 | 3.637/3.643 |
| latency_cpu_minutes | 15.9 | 14.4 |

The cut takes exactly half a word clock (3.333 ns) off every stage after the logic. The idle word takes the same path as the data, so the first idle bit reaches the pads one latency after the wclk edge that sets STATUS[4]. In the lane benches the STATUS[4] output rises about 0.23 ns after its wclk edge (their logic delay of 0.2 ns and the bridges), so their first idle bit reaches the pads about 3.84 ns after STATUS[4] at tt and 3.94 ns at ss_hot (4.181 ns from the edge at ss_hot). This agrees with the 3.9 ns of `HANDOVER` in `bench/lane.py`, which was 7.2 ns before the cut.

## PROFILE write to high speed

The logic bench (`bench/logic.py`) also runs `tb/hs_timing.py` in cocotb against the model's replica and comparator with `tests/cases/calibration_tt.json` (rext of 50 ohm). From reset with the default SETTLE (64) and HS_SETTLE (32), each case writes PROFILE and counts word clocks from the write edge to the edge that sets STATUS[4]. The case fails unless the settle took 256 word clocks, the calibration the model's own count and the high-speed settle 32, and the bench fails when a count is missing.

| Profile | Settle | Calibration | High-speed settle | profile_to_hs_word_clocks | At 150 MHz |
|---|---|---|---|---|---|
| long (1) | 256 | 80 | 32 | 368 | 2.45 us |
| short (0) | 256 | 74 | 32 | 362 | 2.41 us |

`signoff sim signoff/tahven.toml logic` on commit bc1579b gave these counts, as did `bench/logic.py` on commit c08896b before the cut. The bench's other figures are unchanged (17 cocotb cases, no failed check, no unknown output).

## Failures met

No design failure was met. The lone bit passed its checks at every corner, so tx_mux21 captures the right bits with logic delays from 0.25 to 0.6 ns. The first draft of the pulse check asked for the high level to hold from 0.5 UI after the rise to 0.5 UI before the fall, which leaves nothing of a bit 1 UI wide. The unit tests failed on it, and the check now asks for the peak of the bit instead. The before run had already started with the draft and passed it only because its bits were 1.03 to 1.05 UI wide, and its waveforms pass the present checks as well.
