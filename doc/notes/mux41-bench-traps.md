# tx_mux41 testbench traps

The tx_mux41 testbench (bench/tb_mux41.sp) measures its three data sections in one transient with loops of `meas` in its control section. The sign-off runs it as two decks that `bench/mux41_stream.py` writes from it: `tb_mux41_words.sp` (bench mux41, 0x0086 and 0x0F0F, with the min_pulse row) and `tb_mux41_prbs.sp` (bench mux41_prbs, one PRBS7 period). You edit tb_mux41.sp and run the script, and a test fails while the written decks differ from what it would write. The failures below were met while the bench gained the PRBS7 section and was split, and each one voided or falsified a run.

## A time-out on a loaded machine

In a clean-clone CI run of commit b0f5e96 the one deck with all three sections (110.7 ns) took 28 to 29 minutes of wall time at each corner, on one core beside the lane's sign-off, and tt ran past the bench's 30-minute time-out. Two changes cut it. The step limit below takes about a third off every deck, and the words and the PRBS7 period run as two benches, each behind the same 10.5 ns of settling, so that each bench costs about a third of the old one. The split simulates 9.1 ns more than the one deck, and the step limit pays for it.

| Bench | Deck | Simulated | CPU minutes, tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| mux41 before the split | all three sections, 4 ps limit | 110.7 ns | 11.5 | | |
| mux41 | 0x0086 and 0x0F0F | 52.4 ns | 3.5 | | |
| mux41_prbs | one PRBS7 period | 67.4 ns | 3.8 | 4.0 | 3.8 |

Each figure is the CPU of `signoff sim -j 1 signoff/tx_mux41.toml BENCH --corner CORNER`, the extraction of both blocks included, on 2026-12-22 with one other simulation beside it on this machine (the before row on a copy of commit 89b71cf). The CI machine took about 2.5 times the before row's CPU in wall time, so each bench should now end in about 9 to 10 minutes there, within half of its 30-minute time-out, and the three corners of both benches in about 55 minutes on tx_mux41's one core. The words deck gives the same figures as the word section of the one deck (min_pulse 0.985728 UI at tt with the 4 ps limit on both), and the PRBS7 deck at tt gives the figures of the pending list (edge_pp 0.056 UI on dm, 0.087 UI at ss_hot).

## A measure that runs off the end

The crossing loops look for one crossing more than a window holds, to prove that the window holds no extra one. In the last window the stream stopped one period after the window, so the search for that extra crossing found nothing, and `signoff sim` voided the run ("the measure tc found nothing, and other figures rest on it"). The stream now runs two periods past its last window and the transient stops 0.2 ns after the stream, so every output crosses once more after each window while the block works. A block that stops switching still fails the run, as it must.

## Vector names built from loop variables

`let pp_{$name}_{$sig} = pp` and `if pp_{$name}_{$sig} > worst` keep the braces in the name, so the worst-of figures read vectors that did not exist ("vector pp_{prbs}_{dm} is not available"), and one run printed the 0x0086 figure as the worst. Build the name with `set vector = pp_{$name}_{$sig}` and use `let $vector = pp` and `if $vector > worst`, which ngspice expands as intended.

## Phases started all low

Started with all four bench phases low, tx_clkbuf drives every buffered phase high, all four windows open at once and the operating point fails at ss, 1.14 V, -40 C. The bench phases now start as they stand just before ck0 rises (ck180_in and ck270_in high).

## Skew paired by count

Pairing the n-th crossing of dm with the n-th crossing of dmb after a start time paired a crossing with one of the next pulse whenever the start time fell between two partners (3768 ps read where the partners were 17.9 ps apart). Each crossing is now paired with the first crossing of its complement after a point half a UI before it, both ways, and a partner more than half a UI away fails the skew.

## A section list of one value

`compose win_from values 10.5e-9` makes a scalar, and `win_from[section]` then stops the PRBS7 deck with "indexing a scalar" after its whole transient. The script closes every list with an unused 0, so each stays a vector whatever the number of sections. A closing -1 does not serve, because compose reads `10.5e-9 -1` as one difference.

## A step limit set by the print step

Without a step limit, ngspice limits the step to the print step of `tran 4p`, so the run took at least 250 time points per ns whether the outputs switched or not. The decks now set 10 ps. On the words deck at tt (`signoff sim -j 1 signoff/tx_mux41.toml mux41 --corner tt` on this branch, extracted tx_mux41 and tx_clkbuf) a hand run of the same deck with the 10 ps limit took 191 CPU seconds, against 293 for the whole `signoff sim` with the 4 ps limit (extraction of both blocks included), with 6,240 time points in place of 13,985, and no figure moved by more than 0.0004 UI, 0.07 ps of phase error, 0.03 ps of skew or 0.0005 pJ.

## The stream bench outside the sign-off

signoff runs a bench only when a row reads it. After the split, no row read mux41_prbs, and the CI run of commit c77ac94 reported it as "not run, as no row uses them", so the stream's figures left CI. The row min_pulse_prbs (at least 0.5 UI) now reads it. Its first version named the figure `min_pulse_ui`, which only the words deck prints (the stream deck prints each section's figures under the section's name), and the CI run of commit 3ece489 failed the row with "no line 'min_pulse_ui = number' was printed". The same run's stream decks printed a shortest pulse of 0.955, 0.921 and 0.975 UI at tt, ss_hot and ff_cold, and the row now reads `min_pulse_prbs_ui`.
