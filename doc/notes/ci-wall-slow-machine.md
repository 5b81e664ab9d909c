# CI wall time on a slower machine

## What failed

The CI run of commit e96841f (`.ci/run` on a clean clone with an empty HOME, 2026-12-23, on eight cores of a 2.0 GHz Xeon) ended with exit 0 and every configuration's verdict as in the run of commit c9ec541, but took 127 minutes, past CI's limit of 120 and the budget of 90. drv_cm at tt took 17.5 minutes of its 19-minute time-out.

## Cause

The machine is slower. return_loss alone took 0.96 to 1.31 CPU minutes a corner, against 0.7 to 0.8 in the loaded CI run of c9ec541, and under CI's load every bench took 1.4 to 2 times the CPU of that run (lane_long at ff_cold 30.2 against 20.1, drv_cm 16.7 against 8.0).

signoff starts a bench when the first row that needs it comes up, and the rows of power_exit, power and drv_cm, the project's longest benches, stood last. From minute 59, when the specification's rows had started every bench they need, the project's benches started one after the other, power_exit last at minutes 72 to 79, and it ran alone from minute 85 to 101. The four faults then took 23 minutes, because predrv_post_polarity runs the model bench at the three corners one after the other.

## Fix

Commit d6ddf78 puts the rows of power_exit, drv_cm and power first among the project's rows in `signoff/tahven.toml`, without changing a row. In the CI run of d6ddf78 (clean clone, empty HOME, the same machine) tahven's rows took 86 minutes instead of 101 and the whole run 110, with the same verdicts. drv_cm took 12.2 minutes.

That still misses the budget of 90 minutes, and five benches took over half of their time-outs (the README's table of that run). Both stand on the list of open items as ci_wall and tx_mux41_prbs_wall until the slowest benches are cut.
