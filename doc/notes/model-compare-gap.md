# Model against the transistor lane on the long channel

## What failed

The compare bench at ss_hot (`signoff sim signoff/tahven.toml compare --corner ss_hot`, 2026-12-20, schematic lanes at codes 54/49 and 50/49, LONG_K = 13, one PRBS7 period each) gave these figures, so model_agreement (at most 20 %) was not met on the long channel.

| Channel | Model eye over the lane's bits | Transistor eye | Error |
|---|---|---|---|
| long, code 27, k = 13 | 80.9 mV | 64.7 mV | 24.9 % |
| short, code 11, k = 0 | 143.9 mV | 132.8 mV | 8.3 % |

The run took 42 CPU minutes, of which the two lanes took about 20 minutes each.

## Cause

The serialiser delays an edge that follows a run of four or more equal bits by about 30 ps, and the model did not know it. Such an edge lands late while an edge after a single bit lands about 9 ps early, so a single bit that follows a long run is narrowed by about 40 ps. On the long channel its peak then falls well short of the model's, and those bits set the lane's eye.

The lane waveforms of the run above show it at the pads. Each differential zero crossing of the transistor pads was compared with the crossing of the model's own pad voltage for the same bits, which already holds the linear ISI of the pads and the de-emphasis. The difference depends on the run before the edge and is the same on both channels, so it comes from the transmitter and not from the line.

| Run before the edge (bits) | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Edges in the window | 34 | 16 | 8 | 5 | 2 | 1 | 1 |
| Lane, long channel, transistor minus model | -7.7 ps | 0.4 ps | -1.5 ps | 24.7 ps | 32.6 ps | 36.6 ps | 41.9 ps |
| Lane, short channel, transistor minus model | -7.4 ps | 0.1 ps | -1.2 ps | 24.1 ps | 33.4 ps | 32.5 ps | 39.2 ps |
| Runs deck, tx_mux41 output (dm - dmb) | -8.6 ps | 1.2 ps | 0.9 ps | 28.8 ps | 33.4 ps | 35.5 ps | 29.0 ps |

Two block runs at ss_hot (schematic) place the effect in tx_mux41. With ideal data edges into both tx_predrv and tx_drv sides, the pads and the termination (k = 13), the pad crossings carry only the linear step of the de-emphasis (edges after a single bit 19 ps later than all others), and nothing grows with the run. With tx_mux41 fed one PRBS7 period by tx_clkbuf's phases, the delay appears at dm and dmb with the size it has in the lane. It sets in once a run reaches four bits, that is once all four mux inputs hold the same level at the same time. The mux deck of the model repeats 0x55AA, which holds runs of one and two bits only, so it could not see this. The circuit mechanism inside tx_mux41 has not been traced.

## Fix in the model

A runs deck now drives tx_mux41 with one PRBS7 period under the same clocking and load as the mux deck, and fits the delay at dm and dmb against the run before each edge (classes 1 to 6 and 7 or more), together with a term for each window and direction. The run terms are weighted to a mean of zero over random data, so the mux deck's window offsets keep their meaning. The compare bench adds the run delay to each edge of the lane's bits. The statistical eye mixes every window offset with every run delay, each pair weighted by the odds of its run in random data (one half for a run of one, one quarter for two, and so on).

## Attempts

Every figure below was evaluated on the stored lane waveforms of the ss_hot run above, without new lane simulations. The model takes all four window alignments, and the bench reports the one that agrees worst.

| Attempt | Long model eye | Long error | Short model eye | Short error |
|---|---|---|---|---|
| First run, no serialiser timing | 80.9 mV | 24.9 % | 143.9 mV | 8.3 % |
| Serialiser offsets by window and direction | 78.0 to 79.6 mV | 22.9 % | 140.7 to 142.4 mV | 7.2 % |
| Run-length delay of the runs deck added | 69.9 to 75.6 mV | 16.8 % | 136.5 to 139.4 mV | 4.9 % |

The lane's own pad edges show which alignments are possible. Their mean timing by window and direction follows the mux deck's offsets with a correlation of 0.75 (long) and 0.73 (short) at the alignment where the window is the sent bit's index modulo 4, and 0.71 and 0.83 two windows away, against -0.71 to -0.84 at the other two. Because tx_ser84 sends ser8 bit b on q(b mod 4), the window of a sent bit is its index in the ser8 stream modulo 4, and the lane's first compared bit then sits in window 3 on the long run and window 0 on the short one. At that alignment the model gives 70.1 mV on the long channel (8.3 %) and 136.5 mV on the short one (2.8 %). The worst alignment, which the bench reports, is one the lane's timing rules out.

## Still open

The lane's result does not carry the ser8 index of its first compared bit, so the compare bench still keeps the worst of four alignments. With that index modulo 4 in the result, the bench could take the one true alignment.

About 5 mV of the long channel's gap remains at the true alignment. The regulator's Vs moved from 386.4 to 406.6 mV over the long lane's window (197.2 to 200.2 mV on the short one), and its lowest level coincides with the worst transistor bits. A regression of the per-bit difference on the Vs deviation times the bit's symbol gave 0.16 mV per mV, about 2 mV at the worst bits, which the model still leaves out. The rising pad edge of one side also crosses its midpoint about 25 ps after the falling edge of the other side, where the model takes one symmetric edge for both sides.

The runs deck adds about 5.5 CPU minutes at ss_hot to the model bench.

## In CI

The compare bench now takes the serialiser alignment from the lane's own stream (tx_ser84 sends ser8 bit b on q(b mod 4)), so it evaluates one alignment, not the worst of four. In the CI run of commit d2e1617 (2026-12-20, schematic lanes of one PRBS7 period, LONG_K = 13) it gave these figures, and model_agreement is met at every corner.

| Corner | Long: model, lane, error | Short: model, lane, error |
|---|---|---|
| tt | 80.5 mV, 77.9 mV, 3.4 % | 141.4 mV, 141.0 mV, 0.3 % |
| ss_hot | 70.1 mV, 64.7 mV, 8.2 % | 136.5 mV, 132.8 mV, 2.8 % |
| ff_cold | 80.8 mV, 79.2 mV, 1.9 % | 143.5 mV, 144.3 mV, 0.6 % |

The 5 mV left on the long channel at ss_hot is not explained. The regulator's Vs ripple under data (386 to 407 mV in the window) and the skew between one side's rising pad edge and the other's falling edge are the effects the model still leaves out.

## With tx_mux41 extracted

The first CI run with the extracted tx_mux41 in every lane bench (commit 376c41a, 2026-12-20, stopped after lane_long at ff_cold ran past its 60-minute time-out) gave these compare figures, each over the first PRBS7 period of the lane bench's own run.

| Corner | Long channel, model against lane | Short channel, model against lane | eye_error_pct |
|---|---|---|---|
| tt | 79.9 against 76.9 mV | 142.0 against 141.0 mV | 3.9 % |
| ss_hot | 70.2 against 55.5 mV | 136.7 against 132.2 mV | 26.4 % |

ff_cold gave no figure in that run. The model bench on the same block keeps its run-length and window terms, and they do not hold what the extracted block adds at ss_hot: its outputs carry 0.18 to 0.30 UI of edge placement error there (the note on tx_mux41 edge timing), against about 0.1 to 0.2 UI on the schematic. The note on tx_mux41 edge timing attributes it to a select that switches later when its window's bit differs from the bit of the same window one word earlier, which neither the window offsets nor the run lengths express. The next step is that term in the model: fit the edge delay on the runs deck against whether the bit four UI earlier differs, and carry it into the statistical eye and into the compare's edges. Until then model_agreement is listed as not met at ss_hot.

## Inside the lane benches, with the word-change term

Each lane bench now compares the model with its own lane, and the compare bench is gone. Before its lane deck, the bench simulates what the model's eye over its bits needs, one deck at a time at the lane's corner and held codes: the regulator at its swing code under the transition load, the driver levels at its swing code and k (27 and LONG_K, or 11 and 0), the pad edge, and the runs deck. It takes the model's eye over the lane's own two PRBS7 periods with the lane's sampling phase and first window, and prints model_error_pct. It fails if the lane's k differs from the k of the decks.

The runs deck now sends one PRBS7 period in one run and fits every term of the serialiser's edge delay together by least squares: a term for each window and direction, one for each run class, and one for an edge whose bit differs from the bit 4 UI earlier (`memory_delay_ps`). A run of three bits always starts with a copy of the edge's bit one word earlier, and a run of four or more always holds its opposite, so only the edges after runs of one and two bits set the word term. The statistical eye gives each run class its own odds of a change, one half after runs of one and two bits, none after three and every time after four or more, which is one half over random data. These odds match PRBS7's edges exactly.

The figures below come from `signoff sim signoff/tahven.toml lane_long --corner ss_hot --out build/sim_long_ss` and the same command for lane_short, on commit a91017f (2026-12-21). They are schematic with tx_mux41 extracted.

| Figure | lane_long, ss_hot | lane_short, ss_hot |
|---|---|---|
| Held codes PU, PD and k | 54, 49, k = 13 | 50, 49, k = 0 |
| Lane eye height over two PRBS7 periods | 52.76 mV | 132.19 mV |
| Model eye over the same bits and window | 63.51 mV | 134.99 mV |
| model_error_pct (at most 20 %) | 20.39 %, not met | 2.12 % |
| first_window | 3 | 0 |
| CPU minutes, lane deck | 33.56 | 26.93 |
| CPU minutes, block decks of the comparison | 5.13 | 4.86 |
| CPU minutes, whole bench | 39.28 | 32.27 |

The runs deck gave the same terms at both lanes' loads.

| Term at ss_hot | Value |
|---|---|
| Word change (bit differs from the bit 4 UI earlier) | 34.9 ps |
| Run of 1, 2, 3, 4, 5, 6 and 7 or more bits | -12.1, 4.3, 22.2, 8.9, 28.2, 21.2 and 28.0 ps |
| Window offsets, window 0 to 3, falling and rising | -0.6 and -0.6, 18.0 and 11.9, -6.6 and -1.8, -2.5 and -17.7 ps |
| Residual of the fit | 11.1 ps rms over 68 edges (18.0 ps without the word term) |

The model bench at ss_hot on the same commit took 7.7 CPU minutes, against 11.1 with the two half-period runs. Its long eye at 1e-12 fell from 54.5 to 52.3 mV, and k = 13 still wins, by 0.085 mV over k = 14.

### Evaluated offline

The stored waveforms of both runs were evaluated again with parts of the model's serialiser timing left out, without new simulations.

| Serialiser timing in the model | Long, two periods | Long, first period | Short, two periods |
|---|---|---|---|
| none | 80.72 mV, 53.0 % | | 143.79 mV, 8.8 % |
| window offsets of the runs deck | 81.01 mV, 53.6 % | | 142.53 mV, 7.8 % |
| and run terms, fitted with the word term | 75.10 mV, 42.4 % | 76.86 mV, 38.4 % | 139.33 mV, 5.4 % |
| and the word term (the bench) | 63.51 mV, 20.4 % | 65.48 mV, 17.9 % | 134.99 mV, 2.1 % |
| window offsets of the mux deck, run terms and word term | 60.77 mV, 15.2 % | | 133.97 mV, 1.4 % |
| the bench's terms and a term for a change against the bit 3 UI earlier (19.2 ps) | 62.23 mV, 18.0 % | | 134.69 mV, 1.9 % |

The lane benches take their window offsets from the runs deck alone. The mux deck's word, 0x55AA, changes the bit one word earlier in half the edges of windows 1 to 3 and in none of window 0, so its offsets hold part of the word term, and adding the word term to them counts that part twice. The two decks do not agree closely. The offsets that the runs deck's terms give for 0x55AA differ from the mux deck's by up to 26.9 ps (window 3 rising, -15.4 against 11.5 ps), and the model bench prints this as `mux_offset_mismatch_ps`. With a further term for a change against the bit 3 UI earlier, the difference falls to 17.2 ps and the fit's residual to 9.3 ps rms, so the runs deck sees more data dependence than the three kinds of term hold. No circuit mechanism for the 3 UI term has been traced, and the model does not take it.

### Still open

The long channel misses by 0.4 % at ss_hot. The serialiser terms leave 11 ps rms of the runs deck's edges unexplained, and the Vs ripple and the skew between the two sides' edges noted above are still outside the model. The redesign of tx_mux41 that is under way should shrink the word-change delay, and the runs deck will then fit it smaller. tt and ff_cold have not been run on the new benches.

## With the pulse select

The redesigned tx_mux41 (the note on tx_mux41 edge timing) no longer remembers the previous word, and the runs deck now fits the word-change term at 0.17, 0.20 and 0.12 ps at tt, ss_hot and ff_cold, with a residual of 1.1 to 1.6 ps rms. Both agreement rows are met at every corner in the CI run of commit efdd4e2 (`.ci/run` on a clean clone, 2026-12-21, schematic with tx_mux41 extracted), each over the lane bench's own two PRBS7 periods.

| Corner | Long: model, lane, model_error_pct | Short: model, lane, model_error_pct |
|---|---|---|
| tt | 79.0 mV, 76.4 mV, 3.3 % | 141.6 mV, 142.7 mV, 0.8 % |
| ss_hot | 77.6 mV, 76.0 mV, 2.2 % | 139.6 mV, 140.8 mV, 0.8 % |
| ff_cold | 78.9 mV, 78.0 mV, 1.1 % | 143.1 mV, 144.5 mV, 0.9 % |

The block decks of the comparison took 5.8 to 6.3 CPU minutes a lane bench in that run, against 4.9 to 5.1 with the previous select, because the runs deck simulates the larger block.
