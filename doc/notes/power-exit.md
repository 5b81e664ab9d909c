# Exits from standby and sleep

The exits from the two parked states run on a driver deck rather than on the whole lane, because a sleep exit includes the regulator's start from off, and the lane cannot afford microseconds of transient (Tahven lane architecture, Power states and Benches). `bench/power_exit.py` builds that deck, runs the standby exit and the sleep exit on it, and measures each. Its entry point `measure_exits(folder)` is meant to be called at the end of the power bench, and the script also runs alone as a command bench.

## Deck

The deck is taken from `spice/tx_lane.sp` at every run. It keeps both tx_predrv and tx_drv sides and tx_vreg, with the data, gate and pad routes and the wiring resistors that tx_lane places around them (0.137 ohm from Vs to each vs pin and from each vss pin to ground, 0.273 ohm from each pad pin to its pad). The clocks, the serialiser and tx_mux41 are left out together with the routes that reach only them. tx_lane ties the pre-drivers' park input to vss, so the bench places each pre-driver's park pin on its own park node. tx_drv is the extracted netlist of its drawing, as the sign-off configuration supplies it.

| Item | Setting |
|---|---|
| Profile | long: swing code 27 (400 mV), k = LONG_K from tx_regs |
| Leg codes | the PU and PD codes that the logic holds after its calibration against the model at the corner, split by tx_deemph's rule, static through the park and the wake |
| Data | dm, dmb, dp and dpb from bench sources behind 200 ohm with 40 ps edges, dp a UI behind dm |
| Controls | vreg_en, bleed, hs_en and park from bench sources behind 200 ohm with 40 ps edges, swing code bits static |
| Load | 200 fF pads, the long channel and the bench receiver (100 ohm across, 250 fF a side) |
| Reference | 0.6 V behind 1 kohm with 10 pF |
| Start | the operating point of the parked state |
| Solver | KLU, and Sparse for a second run if KLU finds no operating point or stalls on its time step |

## Sequence

Each exit follows tx_seq's order of steps. Every step lands on a word-clock boundary (6.667 ns), and the bench data start one word before hs_en rises, as tx_mux41 already runs when the SoC writes POWER = 0.

| Time | Standby exit | Sleep exit |
|---|---|---|
| Parked state | regulator on at code 27, bleed off, park high, hs_en low | regulator off, bleed on, park high, hs_en low |
| Wake | park falls, hs_en rises | vreg_en rises, the bleed stays on |
| Wake + SETTLE x 4 word clocks | | the bleed and park fall, hs_en rises |
| From hs_en | idle word 0x3333 (1100 repeated) for HS_SETTLE = 32 word clocks | the same |
| STATUS[4] | PRBS7 from seed 0x7F (model/prbs.py), first bit at STATUS[4] | the same |

SETTLE stays at its reset value of 64, 1707 ns. The regulator's slowest start with the driver off is 545 ns at ff_cold and 958 ns at fast devices and 85 C (note on tx_vreg's start-up), so the default covers every corner with room, and it is the value that a lane wakes with unless software writes SETTLE. The parked part costs about 2 CPU minutes a corner (table below), less than the switching part, so halving SETTLE would save about one CPU minute a corner.

The deck places the first idle bit and the first PRBS7 bit at the pre-driver inputs at hs_en and at STATUS[4]. In the lane both reach the pre-drivers about one pipeline delay later, so the lane's driver carries the idle word longer after STATUS[4] than the deck's, and the deck is the harder case for Vs on data.

## Figures

Each figure is printed with the prefix `exit_standby_` or `exit_sleep_`.

| Figure | Meaning | Budget |
|---|---|---|
| vs_error_pct | error of Vs from 12.5 mV x (code + 5), where it lies farthest off over the idle word that ends at STATUS[4] | within 1 % |
| vs_low_pct, vs_high_pct | lowest and highest Vs over the 127 PRBS7 bits from STATUS[4], in percent of the same target | within 5 % |
| bit_errors, bits | errors among the first 127 PRBS7 bits after STATUS[4], sliced at the receiver pads at the eye centre, and the count | 0 |
| time_ns | from the wake (vreg_en or hs_en at half the supply) to STATUS[4] | printed |
| recover_ns | from hs_en until Vs last enters the 1 % band before STATUS[4], or the whole HS_SETTLE span if Vs is outside the band at STATUS[4] | printed |
| start_ns (sleep only) | from vreg_en until Vs last enters the 1 % band before hs_en, or the whole SETTLE span if it is not there by then | printed |
| eye_mv | eye height at the receiver pads over the compared bits | printed |
| cpu_minutes, wall_minutes | CPU and wall time of the deck | printed |
| parked_minutes, data_minutes | ngspice's analysis time up to the first bench data bit (the operating point included) and after it, which ngspice counts in wall-clock time | printed |

The bench also prints exit_cal_status, exit_pu_code, exit_pd_code, exit_long_k, exit_settle, exit_hs_settle and exit_tx_drv_extracted. The received bits are aligned to the bits sent by a search over delays of 1 to 4 ns from the pre-driver inputs to the sampling instant, and the best delay must be unique and leave fewer than a quarter of the bits wrong. The bench fails when ngspice reports an error, when a wave is missing or garbled, when the run ends early, when STATUS[4] is not where the sequence puts it or when the bits cannot be aligned.

ngspice stops the run once at the first bench data bit to report the analysis time of the parked part, and then resumes. At that stop the log reads "Too many iterations without convergence" and "tran simulation interrupted" in place of "pause requested". The run goes on from the same point and the message can be ignored.

## Running it

Until the power bench calls `measure_exits`, the script runs as its own command bench `power_exit`:

```
signoff sim -j 1 signoff/tahven.toml power_exit --corner tt
```

Each exit gets a folder of its own (`standby`, `sleep`) with the deck, the log and `exit.txt`, which holds Vs, the pads, the receiver pads and the controls over the whole run. The calibration against the model runs in `calibration`.

## Results

Every figure below comes from `signoff sim` of power_exit on 2026-12-23 with the code of commit 66cfa2b, each corner run on its own with its own `--out` folder. tx_drv is its extracted layout, and tx_predrv and tx_vreg are schematics.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Held codes PU, PD (STATUS 0b10001 at every corner) | 46, 47 | 52, 52 | 41, 42 | |
| Legs mup, pup, mdn, pdn at k = 13 | 33, 13, 33, 14 | 37, 15, 37, 15 | 29, 12, 30, 12 | |
| exit_standby_vs_error_pct | -0.25 | -0.45 | -0.33 | within 1 % |
| exit_standby_vs_low_pct, vs_high_pct | -2.93, +2.01 | -3.35, +2.07 | -2.92, +1.85 | within 5 % |
| exit_standby_bit_errors in 127 bits | 0 | 0 | 0 | 0 |
| exit_standby_time_ns | 213.3 | 213.3 | 213.3 | |
| exit_standby_recover_ns | 98.7 | 144.6 | 64.5 | |
| exit_standby_eye_mv | 71.7 | 65.3 | 72.3 | |
| exit_sleep_vs_error_pct | -0.30 | -0.47 | -0.38 | within 1 % |
| exit_sleep_vs_low_pct, vs_high_pct | -2.98, +1.96 | -3.38, +2.02 | -2.97, +1.81 | within 5 % |
| exit_sleep_bit_errors in 127 bits | 0 | 0 | 0 | 0 |
| exit_sleep_time_ns | 1920.0 | 1920.0 | 1920.0 | |
| exit_sleep_start_ns | 266.1 | 355.6 | 195.0 | 1707 (SETTLE) |
| exit_sleep_recover_ns | 95.4 | 139.6 | 62.0 | |
| exit_sleep_eye_mv | 71.7 | 65.2 | 72.3 | |

Both exits meet every budget at the three corners. Vs sits under its code at STATUS[4] by about the regulator's own DC error (-0.3 % at code 27, note on tx_vreg's start-up), and the recovery from the driver's load leaves about 69 ns of HS_SETTLE at ss_hot. On data, Vs follows PRBS7's runs between -3.4 % and +2.1 %, as the lane's Vs row does. The sleep exit's Vs figures lie within 0.05 points of the standby exit's and its bits are the same, so the start has no effect on the exit once SETTLE has passed.

In sleep the bleed holds Vs within 0.02 mV of 0 V. After vreg_en rises, Vs overshoots to 463, 426 and 531 mV (tt, ss_hot, ff_cold) before it settles, with the driver parked. The pull-ups are off in park, so the pads stay within 0.24 mV of 0 V through the whole parked part. The start at code 27 from 0 V takes 195 ns at ff_cold, against tb_vreg_start's 545 ns at code 0, which starts from a Vs that has leaked up while the bleed was off.

The eye at the receiver pads (65 to 72 mV) is printed for reference only. The deck has no tx_mux41 and compares only 127 bits after the idle word, so it is not the lane's eye (73 to 77 mV over 254 bits).

## Cost

| Corner | Standby deck CPU | Sleep deck CPU (parked part, data part) | Bench CPU | Bench wall |
|---|---|---|---|---|
| tt | 3.44 min | 5.74 min (2.21, 3.50) | 9.46 min | 9.5 min |
| ss_hot | 2.98 min | 4.79 min (1.89, 2.88) | 8.07 min | 8.1 min |
| ff_cold | 4.18 min | 5.80 min (2.14, 3.63) | 10.24 min | 10.2 min |

Each deck's wall time equals its CPU time within 0.1 %, because the three corners ran with at most two benches on eight cores. The parked part and the data part are ngspice's own analysis times, and the rest of each bench is the calibration against the model (about 0.3 CPU minutes). The data part of each deck, about 277 ns of switching, costs 0.6 to 0.8 CPU seconds per ns, and the 1707 ns of SETTLE cost about 2 CPU minutes at the 100 ps step limit. An earlier run of the same decks at tt, on a machine with every core busy, took 4.8 and 7.7 CPU minutes.

## Problems met

No design failure was met. Three things of the bench needed a change.

| Problem | Cause | Fix |
|---|---|---|
| The first run failed on its own log: no analysis time was found | `rusage totaltime` prints nothing in this ngspice | The deck asks for `rusage everything` and reads its "Total analysis time" lines |
| On a loaded machine the parked and data parts added up to more than the deck's CPU time | ngspice's analysis time is wall-clock time | The two figures are named parked_minutes and data_minutes, and the CPU time comes from the operating system |
| tx_lane holds each pre-driver's park input at vss | The lane has no park port yet | The bench places the park pin on its own node, from tx_predrv's port list, so that it follows any later change of the lane |

## Not covered

The deck has no tx_clkbuf, tx_mux41 or logic, so the order of the steps is the bench's copy of tx_seq's, and the logic bench must show that the logic itself follows it. The leg codes are static, as the logic holds them in both parked states. Only the long profile is run, at 2.4 Gb/s, and no mismatch sample or crossed corner was run. 127 bits per exit prove no error rate.
