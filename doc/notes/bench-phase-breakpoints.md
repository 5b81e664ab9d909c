# Bench phase breakpoints and the CI time

## What failed

The CI run of commit d797817 took 94 minutes (5,648 s), over the 90 that the plan allows. The tahven sign-off spent 71 minutes on its rows and 22 on its three faults. It also failed, because the fault logic_pd_step was not caught (see the last section).

## Cause

Two things set the time.

The lane decks spent about a quarter of their time points on steps shorter than 0.5 ps. In the lane deck of lane_long at tt (CI run of commit e2e6064), 8,824 of the 30,628 time points were such steps, and every one lay at the start of a ck0, ck90 or ck180 edge. `benchlib.phase_sources` wrote the phase times rounded to seven digits. The fall of ck180 then began 0.7 fs before the rise of ck0, where both should start at the same instant, and likewise for the other pairs of opposite phases. ngspice merges only breakpoints closer than 5e-16 s (the maximum step times 5e-5), so it landed on both. After each breakpoint it cuts the step to a tenth of the distance to the next one, so it climbed back from about 1e-16 s in some 36 steps at every pair. The pair of ck90 and ck270 happened to round to the same value and cost almost nothing. The same phase sources drive the latency deck, the hand-off deck and the mux and runs block decks.

The faults run one after another, and each fault runs its bench at the three corners at once, so the fault stage lasts as long as the slowest corner of the model bench plus that of the dc bench. The model bench ran its block decks one at a time, and its runs deck alone took 7.7 of its 12.5 minutes. The dc bench ran its four calibrations two at a time, so at tt the code 0, 11 and 27 runs queued behind one another for 9.6 minutes.

## Fix

The phase times are now written in full, so each pair of opposite edges starts at the same instant and ngspice takes one breakpoint. The model bench runs the runs deck beside its other block decks, and the dc bench runs its four calibrations at once. Each is still one ngspice process with one thread.

## Results

Each deck below was run with `ngspice -b` on an otherwise idle machine, from the run folder of the CI run of commit e2e6064, with only the phase lines rewritten. Both runs of the runs deck ran side by side.

| Deck at tt | Time points, before and after | CPU seconds, before and after | Largest difference |
|---|---|---|---|
| Runs block deck (model bench) | 11,393 and 7,411 | 431.7 and 355.8 | 0.044 ps in any dm or dp crossing |
| Long lane deck | 30,628 and 22,461 | 1,974 in the CI run (8 or more simulations on the machine), and 1,642 | 0.061 mV at the receiver, 0.011 mV in Vs |

In the new lane deck, 549 steps were shorter than 0.5 ps. The lane deck's two CPU times were taken under different loads, so they show only that the saving is real, not its size. The points fell by 27 %.

The model bench at tt (`signoff sim signoff/tahven.toml model --corner tt`, the tree of commit 2038d2c, idle machine) took 6.9 minutes of wall time and 8.5 CPU minutes. Every figure but its CPU time was within 0.03 ps, 0.005 mV or 1e-4 UI of the CI run of commit e2e6064, and the long eye read 65.78 mV in both. The dc bench at tt (`signoff sim`, same commit) took 5.1 minutes of wall time against 9.6 in that CI run, and printed the same figures.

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

## The logic fault

The planted PD search slip (the fault logic_pd_step) must make logic_failures fail. In the CI run of commit d797817, the slip also kept the lane from reaching STATUS[4] in both cases of the PROFILE timing testbench, which the logic bench had treated as a bench error. The bench then exited with no figures, and signoff read "no value" instead of a failed row. A case of that testbench that fails now counts among the logic failures. On a copy with the fault applied, the bench printed 77 failures (9 cocotb cases, 66 Icarus checks and the 2 PROFILE cases). On the project, it printed 0, with 368 and 362 word clocks from a PROFILE write to STATUS[4].
