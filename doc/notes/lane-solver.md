# Solver of the lane decks

The lane benches (lane_long and lane_short) run their lane deck, with the supply probes of the energy split, under ngspice's default Sparse solver at every corner. The latency bench runs its own lane deck, which has no supply probes, under KLU. Each bench simulates one deck a profile and never falls back to the other solver, and the lane benches no longer run their deck a second time without probes. A deck that finds no operating point or stops early therefore fails its bench.

## Why

Until this change the lane benches ran every deck under KLU first, ran it again under Sparse when KLU found no operating point, and ran it once more without the supply probes when the probed deck stopped with "timestep too small" in its first 20 ns. In the CI run of commit 46079e2 all four lane decks at tt and ff_cold took the Sparse path, and both decks at ss_hot stopped under KLU (lane_long at 0.07 ns, lane_short after 42 minutes at 5.24 ns) and ran again without probes, so the energy split was never printed at ss_hot. The measurement below shows that KLU serves neither probed deck at any corner, while Sparse finds every operating point. The deck without probes finds its operating point under KLU at every corner, and KLU's transient costs less there.

## Measurement

Each deck was written by `lane_deck` from the corner's header and netlist of `signoff sim`, with the codes of the calibration against the model, and its transient was cut short by hand (`tran 2p 8n 0 10p`, 4 ns for the KLU decks of lane_long and lane_short at tt and ss_hot). The runs used a copy of commit 89b71cf with `spice/tx_drv.sp` and `spice/tx_zcal_rep.sp` of commit b0f5e96, because the drawing still has the 10u pull-down switch and the extraction does not match the narrowed schematic, so tx_mux41, tx_clkbuf and tx_drv are the extracted and merged blocks of commit b0f5e96. The latency deck is that of the long profile. Each ran with `ngspice -b`, two at a time on a machine shared with other work (2026-12-22). The operating point's CPU is ngspice's total analysis time less its transient time, and the rate is the transient time over the simulated span.

The rows of commit 7e569d3 repeat the latency deck's run on a copy of that commit, where tx_drv is redrawn with the 3.4u pull-down switch and tx_predrv has its park input. There tx_mux41, tx_clkbuf and tx_drv are the extracted and merged blocks of the commit's own drawing, and the decks of both profiles were written and cut to 8 ns in the same way and run two at a time (2026-12-22).

| Corner | Deck | KLU: operating point | KLU: transient | Sparse: operating point | Sparse: transient |
|---|---|---|---|---|---|
| tt | lane_long, probed | every method failed, 40 s | none | dynamic gmin, 6.3 s | 4.41 s/ns |
| tt | lane_short, probed | every method failed, 67 s | none | dynamic gmin, 5.8 s | 3.99 s/ns |
| tt | latency, long profile | dynamic gmin, 18.8 s | 3.30 s/ns | dynamic gmin, 5.0 s | 4.29 s/ns |
| ss_hot | lane_long, probed | dynamic gmin | stopped at 0.073 ns (timestep too small at ck0_in), 154 s in all | dynamic gmin, 6.7 s | 4.24 s/ns |
| ss_hot | lane_short, probed | dynamic gmin | had not reached 4 ns after 899 s, stopped by hand | dynamic gmin, 4.5 s | 3.73 s/ns |
| ss_hot | latency, long profile | dynamic gmin, 16.7 s | 3.06 s/ns | dynamic gmin, 6.6 s | 4.18 s/ns |
| ff_cold | lane_long, probed | every method failed, 27 s | none | dynamic gmin, 7.1 s | 4.80 s/ns |
| ff_cold | lane_short, probed | every method failed, 35 s | none | dynamic gmin, 7.1 s | 5.88 s/ns |
| ff_cold | latency, long profile | dynamic gmin, 23.0 s | 4.86 s/ns | dynamic gmin, 8.3 s | 5.65 s/ns |
| tt | latency, long profile, commit 7e569d3 | dynamic gmin, 25.8 s | 3.84 s/ns | dynamic gmin, 7.1 s | 4.89 s/ns |
| tt | latency, short profile, commit 7e569d3 | dynamic gmin, 20.3 s | 3.31 s/ns | dynamic gmin, 6.1 s | 4.16 s/ns |
| ss_hot | latency, long profile, commit 7e569d3 | dynamic gmin, 18.1 s | 3.32 s/ns | dynamic gmin, 6.6 s | 3.40 s/ns |
| ss_hot | latency, short profile, commit 7e569d3 | dynamic gmin, 15.6 s | 3.32 s/ns | dynamic gmin, 5.2 s | 3.56 s/ns |
| ff_cold | latency, long profile, commit 7e569d3 | dynamic gmin, 28.3 s | 5.76 s/ns | dynamic gmin, 11.4 s | 5.87 s/ns |
| ff_cold | latency, short profile, commit 7e569d3 | dynamic gmin, 17.5 s | 4.09 s/ns | dynamic gmin, 10.8 s | 5.72 s/ns |

The first 8 ns hold the clocks, the reset of tx_clkdiv and the first idle word, so these rates are about half of those of a whole run with data. They compare the solvers, not the benches.

The probed decks take Sparse at every corner. The latency deck takes KLU: over its 22.3 ns at the measured rates it needs about 92, 85 and 131 CPU seconds at tt, ss_hot and ff_cold under KLU, against 101, 100 and 134 under Sparse. In the CI run of commit 46079e2 both of the latency bench's decks ran to their end at every corner, under KLU wherever it found the operating point.

On commit 7e569d3 KLU again found the operating point of both latency decks at every corner and ran each to 8 ns. Its transient took 2 to 28 % less time than Sparse's, but its operating point took 7 to 19 s more. Over 22.3 ns that comes to about 112, 92 and 157 CPU seconds (long profile) and 94, 90 and 109 (short profile) at tt, ss_hot and ff_cold under KLU, against 116, 83, 142 and 99, 85, 139 under Sparse, or 654 against 664 over the six decks. Sparse is now the cheaper solver at ss_hot and for the long profile at ff_cold, and the two are within about 2 % in all. The latency bench keeps KLU, which found every operating point.

## What was removed, and what stays

| Fallback | Cause | Now |
|---|---|---|
| Sparse after KLU found no operating point (lane and latency benches) | KLU finds no operating point for the probed deck at tt and ff_cold | Removed. The probed decks start under Sparse, and KLU found the latency deck's operating point at every corner |
| Second deck without supply probes after "timestep too small" in the first 20 ns (lane benches) | Both probed decks stop under KLU at ss_hot | Removed. Sparse runs both probed decks past 8 ns at every corner, and a copy of commit b0f5e96 with Sparse from the start ran both probed decks at ss_hot to their end (21.4 and 22.5 CPU minutes of lane deck) |

No fallback stays. The supply probes set off KLU's failure: the lane_long deck at tt with only its `.probe` line taken out found its operating point under KLU by dynamic gmin stepping (run to 0.5 ns, 30 CPU seconds). Each probe adds a zero-volt sense source in series with a block's supply pin, which changes the matrix that KLU orders. Why that defeats KLU's search was not traced.

## Whole runs at ss_hot

Both lane benches of this change ran at ss_hot to the end with their supply probes under Sparse (`signoff sim -j 1 signoff/tahven.toml lane_long --corner ss_hot`, and lane_short, two at a time on the copy above, lane with the three drawn blocks extracted, 2026-12-22). They print the energy split at ss_hot, and their figures agree with the CI run of commit 46079e2 (73.2 mV and 5.50 pJ/bit long, 135.3 mV and 4.27 pJ/bit short).

| Bench at ss_hot | Eye height, width | Bit errors | Energy | Common mode at the transmitter pads | CPU minutes (lane deck) |
|---|---|---|---|---|---|
| lane_long | 73.2 mV, 0.75 UI | 0 of 254 | 5.50 pJ/bit | 60.1 mV peak to peak, 9.9 mV rms above 450 MHz | 15.3 (11.7) |
| lane_short | 134.6 mV, 0.91 UI | 0 of 254 | 4.27 pJ/bit | 57.3 mV peak to peak, 8.5 mV rms above 450 MHz | 14.8 (11.2) |

If you change the drawn tx_drv (the narrowed pull-down switch, for example) or the lane level, repeat the latency deck's run under KLU at the three corners. Where its operating point fails, set `SOLVER` in `bench/latency.py` to Sparse rather than bringing back a fallback. The whole probed decks under Sparse cost about a sixth more than the same decks would under KLU, but the lane benches had already paid that at tt and ff_cold, together with under a minute of failed KLU search per deck, which is saved now.
