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

SETTLE stays at its reset value of 64, 1707 ns. The regulator's slowest start with the driver off is 545 ns at ff_cold and 958 ns at fast devices and 85 C (note on tx_vreg's start-up), so the default covers every corner with room, and it is the value that a lane wakes with unless software writes SETTLE. The parked part of the run is also cheap next to the switching part (table below), so a shorter SETTLE would save little.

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
signoff sim -j 1 --out /work/runs/exit/tt signoff/tahven.toml power_exit --corner tt
```

Each exit gets a folder of its own (`standby`, `sleep`) with the deck, the log and `exit.txt`, which holds Vs, the pads, the receiver pads and the controls over the whole run. The calibration against the model runs in `calibration`.

## Results
