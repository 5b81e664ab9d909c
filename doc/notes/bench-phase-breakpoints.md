# Bench phase breakpoints and the CI time

## What failed

The CI run of commit d797817 took 94 minutes (5,648 s), over the 90 that the plan allows. The tahven sign-off spent 71 minutes on its rows and 22 on its three faults. It also failed, because the fault logic_pd_step was not caught (see the last section).

## Cause

Two things set the time.

The lane decks spent about a quarter of their time points on steps shorter than 0.5 ps. In the lane deck of lane_long at tt (CI run of commit e2e6064), 8,824 of the 30,628 time points were such steps, and all but about 150 lay at the start of a rising edge of ck0, ck90 or ck180. `benchlib.phase_sources` wrote the phase times rounded to seven digits. The fall of ck180 then began 0.7 fs before the rise of ck0, where both should start at the same instant, and likewise for the other pairs of opposite phases. ngspice merges only breakpoints closer than 5e-16 s (the maximum step times 5e-5), so it landed on both. After each breakpoint it cuts the step to a tenth of the distance to the next one, so it climbed back from about 1e-16 s in some 36 steps at every pair. The rise of ck270 and the fall of ck90 happened to round to the same time and cost almost nothing. The same phase sources drive the latency deck, the hand-off deck and the mux and runs block decks.

signoff runs the three faults at once, and each fault runs two of its three corners at a time (as the CI run of commit aa1da81 below showed), so the fault stage lasts about two runs of the model bench, the longest of the three. The model bench ran its block decks one at a time, and its runs deck alone took 7.7 of its 12.5 minutes. The dc bench ran its four calibrations two at a time, so at tt the code 0, 11 and 27 runs queued behind one another for 9.6 minutes.

## Fix

The phase times are now written in full, so each pair of opposite edges starts at the same instant and ngspice takes one breakpoint. The model bench runs the runs deck beside its other block decks, and the dc bench runs its four calibrations at once. Each deck is still one ngspice process with one thread.

## Results

Each deck below was run with `ngspice -b` on an otherwise idle machine, from the run folder of the CI run of commit e2e6064, with only the phase lines rewritten. Both runs of the runs deck ran side by side.

| Deck at tt | Time points, before and after | CPU seconds, before and after | Largest difference |
|---|---|---|---|
| Runs block deck (model bench) | 11,393 and 7,411 | 431.7 and 355.8 | 0.044 ps in any dm or dp crossing |
| Long lane deck | 30,628 and 22,461 | 1,974 in the CI run (8 or more simulations on the machine), and 1,642 | 0.061 mV at the receiver, 0.011 mV in Vs |

In the new lane deck, 549 steps were shorter than 0.5 ps. The lane deck's two CPU times were taken under different loads, so they show only that the saving is real, not its size. The points fell by 27 %.

The model bench at tt (`signoff sim signoff/tahven.toml model --corner tt`, the tree of commit 2038d2c, idle machine) took 6.9 minutes of wall time and 8.5 CPU minutes. Every figure but its CPU time was within 0.03 ps, 0.005 mV or 1e-4 UI of the CI run of commit e2e6064, and the long eye read 65.78 mV in both. The dc bench at tt (`signoff sim`, same commit) took 5.1 minutes of wall time against 9.6 in that CI run, and printed the same figures.

## The flow and the model bench in the CI run of commit aa1da81

The local CI run of commit aa1da81 (`.ci/run` on a clean clone, 2026-12-21, 16:57 to 18:31) ended in SIGNOFF PASS for both configurations and caught all three faults. It took about 92 minutes, 73.4 of them on the tahven rows and 17.4 on its faults, so the fixes above were not enough. Two more things set its length.

- The flow was the last bench to start, 57 minutes in, and it ran alone at the end for 17 minutes, 7 of them in the kit's DRC. It ran its OpenROAD steps on one thread and at low priority (`nice`), so it got little CPU while the latency, model and hand-off benches still ran.
- signoff ran the three faults at once, but each fault ran two of its three corners at a time, so the model bench ran twice in a row and the fault stage took two model bench runs. Each took about 10 minutes, 7.3 of them in the runs deck.

The flow now runs its OpenROAD steps on four threads at normal priority. The model bench calibrates both swing codes at once, so with the two runs decks beside its other block decks it runs up to three ngspice processes. The runs deck is split in two decks that run at once, each with its own 5 ns settle. The first keeps the bits before bit 64, and the second starts 16 bits earlier and keeps the rest of the period, so every bit of the period is kept once and each kept edge follows the bits that the pattern puts before it. The single deck kept 11 bits twice.

| Run | Before | After |
|---|---|---|
| Flow bench, wall minutes (`bench/flow.py`, beside two model bench runs) | 16.4 in that CI run | 10.9 |
| Model bench at tt, wall minutes on an idle machine (`signoff sim`) | 6.9 | 4.5 |
| Model bench at ss_hot, wall minutes (`signoff sim`, beside the flow run) | 8 in that CI run | 4.5 |

The flow gave the same figures on four threads as on one: 0.0874 ns setup slack, 0.0814 ns hold slack, 0 route and 0 DRC violations, and 0.7356 and 0.2837 ns from sclk to ser8. Splitting the runs deck moved the model's fitted serialiser terms within the fit's residual (1.65 ps rms at tt, 2.63 ps at ss_hot). At tt the window offsets moved by at most 0.37 ps, the run terms by at most 0.66 ps and the word-change term from 0.17 to 0.08 ps. At ss_hot the largest move was 1.7 ps, in the term for runs of six, which few edges set. The model's long eye moved from 65.78 to 65.83 mV at tt and from 64.12 to 64.10 mV at ss_hot, and its timing margin by under 0.001 UI. The split costs about 15 % more CPU in the runs deck. These runs were made on the tree of commit 6016010.

## CPU minutes of each bench

The tahven sign-off runs its benches beside that of tx_mux41, which takes about two cores for its first hour. The table gives the CPU minutes of each bench, as the bench prints them, in the CI run of commit e2e6064 (2026-12-21, on a clean clone, stopped before its faults ran), before the fix above.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long (lane deck and block decks) | 41.9 | 39.5 | 50.3 |
| lane_short (lane deck and block decks) | 41.7 | 36.6 | 45.5 |
| zcal, each of 8 mismatch samples | 3.9 to 4.5 | 4.1 to 5.3 | 3.1 to 3.9 |
| dc | 13.9 | 11.8 | 9.1 |
| latency, both profiles | 12.7 | 12.4 | 15.2 |
| model | 11.9 | 12.4 | 12.2 |
| handoff | 2.9 | 2.9 | 3.0 |
| flow, minutes of wall time on one core (it times the slow and fast Liberty in one run) | 13 | | |


The local CI run of commit ce1ebd0 (`.ci/run` on a clean clone, 2026-12-21, from 18:40, with every fix above) gave the table below. The lane benches' eye, error and energy figures equal those of the CI run of commit aa1da81, because their lane decks did not change. A `signoff run --release` of tx_mux41 ran beside it at the lowest priority from 18:42, and another at normal priority from 19:38, so the flow and the faults shared the machine with it. The tahven rows took 66.2 minutes (3,970 s), against 73.4 in that run. Lanes ended 41 minutes in and the flow 64 minutes in. The faults took 923 s, against 1,045 s in that run. The run ended in SIGNOFF PASS for both configurations, with all three faults of tahven caught, and 415 Python tests and every Icarus testbench passed. `.ci/run` took 83.7 minutes (18:40:03 to 20:03:44).

| Bench, CPU minutes (lane deck) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long | 35.2 (27.4) | 30.6 (22.9) | 40.9 (33.1) |
| lane_short | 33.0 (25.2) | 29.2 (21.9) | 37.4 (29.7) |
| zcal, each of 8 mismatch samples | 3.5 to 4.1 | 3.9 to 5.0 | 3.0 to 3.2 |
| dc | 12.0 | 10.1 | 7.3 |
| latency, both profiles | 9.8 | 9.8 | 12.1 |
| model | 10.2 | 10.3 | 10.2 |
| handoff | 2.2 | 2.3 | 2.2 |
| flow, minutes of wall time on four threads | 13.4 | | |
| channel, logic (tt only), vreg, vreg_start and vreg_step, minutes of wall time from the run's folder times (they print no CPU figure) | 1 or less each | 1 or less each | 1 or less each |

## The logic fault

The planted PD search slip (the fault logic_pd_step) must make logic_failures fail. In the CI run of commit d797817, the slip also kept the lane from reaching STATUS[4] in both cases of the PROFILE timing testbench, which the logic bench had treated as a bench error. The bench then exited with no figures, and signoff read "no value" instead of a failed row. A case of that testbench that fails now counts among the logic failures. On a copy with the fault applied, the bench printed 77 failures (9 cocotb cases, 66 Icarus checks and the 2 PROFILE cases). On the project, it printed 0, with 368 and 362 word clocks from a PROFILE write to STATUS[4].
