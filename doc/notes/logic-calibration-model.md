# Logic calibration against the model

The lane's benches take their calibrated codes from tx_ctrl running in Icarus against a model of the replica and the comparator, not from a transistor calibration. The model is two tables of replica resistance, Vs, vhalf and the comparator's offset, all taken from small ngspice runs at the corner. `model/calibration.py` makes the tables and runs the logic, and `model/replica.py` holds the model itself and a Python copy of the search rules.

## Using it from a bench

A command bench calls two functions with the settings from `benchlib.environment()`:

```python
from model import calibration
parameters = calibration.block_parameters(settings, swing, folder / "model")
result = calibration.run(parameters, settings["rext"], folder / "cocotb")
```

`block_parameters` returns one swing code's parameters as plain floats and lists and writes them to `calibration_SWING.json` in its folder. `run` returns a dictionary with these keys.

| Key | Meaning |
|---|---|
| pu, pd | Held codes as CODES reads them (48 and 48 after an error) |
| status | STATUS[4:0] as an integer, 17 (done, high speed on) after a good calibration |
| cal_word_clocks | Word clocks from the edge that enables the replica for the PU search to the edge that holds the PD code or ends bring-up in error |
| hs_clocks | Word clocks from done to STATUS[4] |
| trace | One entry per comparator strobe from the start of the PU search: clock, search (pu or pd), code, node and threshold in volts, decision |

`run` raises `CalibrationError` when the simulation does not finish, when any tx_ctrl output is unknown at a word clock edge after reset, or when Icarus is missing. It raises `ParameterError` for a missing or garbled parameter set. A calibration that ends in an error bit is not an exception, so you get its STATUS and its codes. The optional `case` argument is `"stuck_high"` or `"stuck_low"` for a comparator stuck at one level.

## Block parameters

| Parameter | Deck | Taken as |
|---|---|---|
| pu_ohms, codes 0 to 63 | tx_vreg at the swing code with tx_zcal_rep, DC sweep of the PU code into rext | rext (Vs - zq) / zq |
| pd_ohms, codes 0 to 63 | The same with sel_pd high and the PU at pd_pu_code, the code nearest rext, DC sweep of the PD code | R_pu(pd_pu_code) vcal / (Vs - vcal) |
| vs, vhalf | The PU sweep at pd_pu_code | Node voltages |
| offset | tx_zcal_cmp alone, inp behind 25 ohm and inn behind 9.8 kohm (the divider) at vhalf | Trip point of inp - inn, bisected in 9 steps over +-4 mV on the last of 5 strobes |

Code 0 has no leg on and is given 1e9 ohm. The PD table assumes that the second replica PU, which drives the junction, equals the first at the same code, so it is exact at pd_pu_code and carries the PD's own resistance elsewhere.

The code bits are behavioural sources that follow one swept voltage, so each point of the DC sweep starts from the one before. A first version ran 64 separate operating points with `alter`. Each one began again with gmin stepping, a swing code took about three minutes, and tx_vreg at code 27 warned of a singular matrix, which the bench counts as a failure. Both swing codes now take about 80 CPU seconds, most of it the offset bisection.

## Model

The model uses the tables at the swing code that tx_ctrl drives on vs_code:

    zq       = Vs x rext / (rext + R_pu(rpu))
    junction = Vs x R_pd(rpd) / (R_pu(rpu) + R_pd(rpd))
    decision = node > vhalf + offset

The node is zq while sel_pd is low and the junction while it is high. The comparator is strobed on each rising edge of cmp_clk (the falling edge of wclk), and cmp_out changes at once. tx_ctrl registers it on the next rising edge of wclk and acts on the second strobe of each search code only. The model takes every node as settled, which the transistor calibration nearly is with that timing (see below). cmp_out is held low while cmp_en is low. Software writes SETTLE = 0 and then the profile of the swing code (PROFILE 0 for code 11, PROFILE 1 for code 27, otherwise SWING and PROFILE 2).

`replica.reference()` gives the held codes, STATUS and word clocks that the architecture's rules give for the same model, without the logic. Each search costs 8 arming clocks, two word clocks for each decision and one clock to change state, and a time-out ends after 48 decisions, 105 word clocks.

## Results

Parameters from the schematic and codes from the logic against the model, from `python -m model.calibration parameters 11,27 FILE` under `signoff sim` at each corner (2026-12-20). The word clocks are those of the logic since commit 8939df0, which holds each search code for two word clocks (tt from the committed parameters, ss_hot and ff_cold from the same command on 2026-12-21). The transistor codes are those of the dc bench, before the change from the README (schematic, commit 3509720) and after it from `signoff sim signoff/tahven.toml dc` on commit 8939df0 (2026-12-21).

| Corner | Swing code | Vs (mV) | vhalf (mV) | Offset (mV) | Model PU, PD | Word clocks | Transistor PU, PD before | Transistor PU, PD after |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 199.12 | 99.73 | 0.070 | 45, 45 | 74 | 46, 47 | 46, 46 |
| tt | 27 | 398.59 | 199.63 | 0.070 | 48, 45 | 80 | 49, 47 | 48, 46 |
| ss_hot | 11 | 199.13 | 99.76 | 0.055 | 50, 49 | 92 | 51, 51 | 50, 49 |
| ss_hot | 27 | 398.62 | 199.69 | 0.055 | 54, 49 | 100 | 55, 51 | 55, 50 |
| ff_cold | 11 | 199.12 | 99.72 | 0.070 | 41, 41 | 58 | 42, 43 | 41, 41 |
| ff_cold | 27 | 398.56 | 199.60 | 0.055 | 42, 40 | 58 | 43, 43 | 42, 41 |

Before the change the transistor calibration held the PU one code higher and the PD two or three codes higher than the model at every corner. After it, both codes lie within one code of the model's. The calibration time stays inside the specification's 200 word clocks in every case, and the logic bounds it at 172 (PU held at 60, PD time-out).

### Why the transistor calibration held higher codes

The comparator decided on a node that had not settled. Until commit 8939df0 the logic stepped the code on the rising edge of wclk and took the decision from the strobe half a word clock later. At that strobe the comparator's two amplifier stages and vhalf still carried about half of the previous code's input. A search that walks towards its crossing therefore needed one more step before the decision changed. The PD search runs against the held PU, so it carried the PU's extra code as well as its own.

The first evidence is a codes-only zcal run at tt and swing code 27 (`bench/zcal.py --codes-only --swings 27` under `signoff sim`, commit a7f7c68, 2026-12-21). The table gives the deciding strobes against the model at the same codes. The threshold is vhalf + offset = 199.70 mV.

| Search and code | Model node minus threshold (mV) | vcal minus vhalf at the strobe (mV) | Decision |
|---|---|---|---|
| PU 47 | -0.07 | -1.18 | low |
| PU 48 | +2.03 | +0.66 | low |
| PU 49 | +4.08 | +2.77 | high, held |
| PD 46 (PU 49) | -0.78 | +0.82 | high |
| PD 47 (PU 49) | -2.92 | -1.34 | low, held |

Each remaining candidate was checked in the same run:

- Vs was still recovering from the replica's turn-on (395.3 mV at the PU 48 strobe against 398.6 mV in the table). Because zq and vhalf both scale with Vs, the margin at PU 48 only falls from 2.03 to 2.01 mV.
- zq at PU 48 was within 0.12 mV of the PU table at the same Vs, so the table and the rext path hold.
- vcal lagged zq by 0.4 to 0.7 mV at the PU strobes. Part of that is a glitch of zq down to 173 mV when all six code bits switch from 47 to 48.
- vhalf sat 0.85 to 1.1 mV above Vs x 0.5008 (its DC ratio) in the PU search, after a run of low decisions, and 1.3 mV below it in the PD search, after a run of high ones.
- The comparator called +0.66 mV low, against a static offset of 0.07 mV.
- The search rule is the same in the logic and the model, because the logic bench checks that tx_ctrl against the model holds exactly the codes of `replica.reference()`.

A block test of tx_zcal_cmp alone at tt then separated the comparator from the replica. inp sits behind 25 ohm and steps by 2.1 mV (one code at swing code 27) on each rising edge of the word clock, inn sits at 199.63 mV behind the stated resistance, and the trip point of the last step is bisected in 10 steps over plus and minus 6 mV. The deck follows `calibration.offset_deck()` and was not committed.

| inn behind | Strobe after the step | Trip, rising steps (mV) | Trip, falling steps (mV) |
|---|---|---|---|
| 9.8 kohm (the divider) | 0.5 word clock | +2.10 | -1.94 |
| 1 kohm | 0.5 word clock | +1.04 | -0.86 |
| 25 ohm | 0.5 word clock | +0.79 | -0.79 |
| 9.8 kohm (the divider) | 1.5 word clocks | +0.70 | -0.56 |
| 25 ohm | 1.5 word clocks | +0.04 | -0.04 |

With the old timing the trip point moved by one whole step in the direction of the search, which is exactly one code too far. At swing code 11 (1.05 mV steps at 99.73 mV) the first row gave +1.08 and -0.96 mV, again one step. The 25 ohm rows are the amplifier stages alone, whose first stage has a time constant of about 2 ns and still held a quarter of the previous input at the strobe. The rest comes from the divider. The decision-dependent kick on vhalf decays through 9.8 kohm and the 2 pF at inn, about 20 ns. The offset bisection of the block parameters holds its input for five strobes, so it sees neither effect.

### Change and its results

Since commit 8939df0, tx_seq holds each search code for two word clocks and passes only the second strobe's decision to tx_zcal_fsm, 1.5 word clocks after the step. The search time-out fell from 64 to 48 decisions, so that the longest bring-up stays within 200 word clocks. Every search that ends within 36 to 60 needs at most 29 decisions, and both rails are reached within 32. The calibration against the model takes 74 and 80 word clocks at tt (46 and 49 before). Its held codes did not change, so the lane benches load the same codes as before.

The codes-only run above, repeated with the change, held 48 and 46. Its deciding strobes read -0.55 mV at PU 47 (low) and +1.40 mV at PU 48 (high), and -0.03 mV at PD 45 (high) and -2.23 mV at PD 46 (low). The PD decision at 45 is the one code that still differs from the model. There the model's junction is 0.65 mV under the threshold, and vhalf sat 0.69 mV under its DC ratio, which is the divider's memory left after 1.5 word clocks (-0.56 mV in the block test). A divider of lower impedance would remove it. It has not been tried.

The zcal bench with two mismatch samples and the dc bench, both at tt on commit 8939df0 (2026-12-21), against the README's figures at tt:

| Bench and figure | README | After the change |
|---|---|---|
| zcal, held codes at 11 and 27 | not listed | 45/45 and 48/46 (sample 1), 46/45 and 48/45 (sample 2) |
| zcal, pull-up after calibration, code 11 | 47.4 to 49.6 ohm (8 samples) | 48.4 to 49.6 ohm (2 samples) |
| zcal, pull-down after calibration, code 11 | 46.5 to 46.7 ohm | 48.6 to 48.7 ohm |
| zcal, pull-up after calibration, code 27 | 47.8 to 49.0 ohm | 48.8 to 48.9 ohm |
| zcal, pull-down after calibration, code 27 | 45.6 to 46.7 ohm | 47.5 to 48.7 ohm |
| zcal, calibration errors | 0 | 0 |
| zcal, code window margin | not listed | 9 legs |
| zcal, CPU minutes per sample | 2.4 to 10.4 | 3.5 and 3.6 |
| dc, held codes at 0, 11, 27, 31 | 45/46, 46/47, 49/47, 50/47 | 45/46, 46/46, 48/46, 49/45 |
| dc, DC swing at codes 0 and 31 | 63.3, 459.9 mVppd | 63.2, 452.4 mVppd |
| dc, de-emphasis at k = 0, at k = 15 (lower of 11 and 27), smallest step | 0.00, 9.53, 0.37 dB | 0.00, 9.17, 0.38 dB |
| dc, calibration errors, code window margin | 0, 9 legs (design review S3) | 0, 9 legs |
| dc, CPU minutes | 7.7 | 12.7 (machine shared with four other runs) |

The impedances moved towards 50 ohm. With fewer legs on at code 31 (49/45 against 50/47), its swing fell by 7.5 mV. The de-emphasis at k = 15 fell to 9.17 dB with the new leg counts, which still meets the 9 dB row.

The dc bench at the other two corners on the same commit gave these figures against the README's.

| Figure | ss_hot, README | ss_hot, after | ff_cold, README | ff_cold, after |
|---|---|---|---|---|
| Held codes at 0, 11, 27, 31 | 49/51, 51/51, 55/51, 58/52 | 49/50, 50/49, 55/50, 57/50 | 41/42, 42/43, 43/43, 44/43 | 41/42, 41/41, 42/41, 43/41 |
| DC swing at codes 0 and 31 (mVppd) | 63.4, 457.0 | 63.2, 450.2 | 63.6, 463.9 | 63.6, 455.8 |
| De-emphasis at k = 15, lower of 11 and 27, and smallest step (dB) | 9.33, 0.33 | 9.50, 0.33 | 9.14, 0 | 9.75, 0 |
| Code window margin (legs) | 2 | 3 | 5 | 5 |
| Calibration errors | 0 | 0 | 0 | 0 |
| CPU minutes | 10.6 | 11.1 | 6.7 | 6.3 |

At ff_cold two de-emphasis codes still share their post legs, as before.

![Calibration trace at tt](../plots/training_trace.png)

`doc/plots/training_trace.png` shows the code and the decision of both searches against word clock at tt. You remake it with

    .venv/bin/python -m model.calibration plot tests/cases/calibration_tt.json doc/plots/training_trace.png

## Self-checking bench

`tb/test_ctrl.py` is a cocotb bench on tx_ctrl with the model at tt from `tests/cases/calibration_tt.json`. Each case is one test, and a case fails when any of its named checks misses. Every case also checks that no output is unknown at any word clock edge after reset.

| Case | Checks |
|---|---|
| bring_up_short_profile, bring_up_long_profile | Held codes, STATUS and word clocks equal the model's search, swing code, CODES, leg split at k = 0 and at LONG_K, idle word during the high-speed settle, replica and comparator off |
| rext_5_ohm, rext_499_ohm, rext_5000_ohm | PU time-out, window error and PU time-out, codes 48, within 112 word clocks, high speed off for 40 word clocks after |
| comparator_stuck_high, comparator_stuck_low | PU time-out with the same checks |
| window_pu_edges | rext chosen so that the PU search ends at 35, 36, 60 and 61: window error outside, PD search inside |
| window_pd_edges | A PD replica scaled so that the PD search ends at 35, 36, 60 and 61: window error outside, none inside |
| profile_long_then_short | PROFILE 0, then 1, then 0 holds the cold start's codes and STATUS, with the bleed on for all 256 settle clocks and off during the searches (design review R5) |
| test_and_profile_3_in_traffic | TEST = 1 and PROFILE = 3 with high speed on: no restart, STATUS, CODES and PROFILE kept, PRBS7 on ser8 (R7) |
| settle_reset_value | SETTLE reads 64, settle lasts 256 word clocks, SETTLE = 1 gives 4 (R4) |
| hs_settle_reset_value | HS_SETTLE reads 32, STATUS[4] low at done and set 32 word clocks later with 0x3333 sent meanwhile, a write of 0 stores 1 and gives 1 word clock |
| pd_search_direction | At codes 11 and 27 the PD code steps up on every decision with the node above Vs/2 and holds once it falls below, and the PU steps up while zq is below (R8) |
| deemph_write_in_traffic | DEEMPH = 15 in the custom profile changes the legs on the edge after the write edge, keeps N legs, and restarts nothing |
| prbs_checker_errors | No error on clean PRBS7 from data_in, 15 for five single flipped bits, 0xFFFF after 4,200 words of ones and still after 20 more, 0 after a clearing write |
| override_codes_fast_start | ZOVR codes with SETTLE = 0 and HS_SETTLE = 1 skip both searches, set STATUS[4] one word clock after done, and split at LONG_K |
| standby_entry_and_exit | POWER = 1: two data words and one idle word on ser8 with hs_en high, then hs_en low and park high three edges after the write edge, STATUS 0x01 from the next edge and 0x21 one edge after park, regulator on, no search, codes and leg sums kept, POWER = 2 and 3 ignored while parked. POWER = 0: park low and hs_en high at the next edge, STATUS[4] HS_SETTLE = 5 word clocks later with the idle word until then and data after |
| sleep_entry_and_exit | The same with POWER = 2, vreg_en low and the bleed on from park, and on the wake the regulator on with the bleed for SETTLE x 4 = 12 word clocks before hs_en |
| restart_from_standby, restart_from_sleep | PROFILE = 0 in standby and CTRL start in sleep drop park, clear POWER and run both searches to the model's codes and word clocks |
| power_write_in_bring_up | POWER = 2 in the settle step and POWER = 1 in the high-speed settle read 0, and the lane reaches STATUS[4] without park (design review P3) |
| failed_bring_up_never_wakes | rext open: the PU search times out, and PROFILE = 1, POWER = 1 during and after its bring-up, then POWER = 0, never raise hs_en, park or STATUS[4]. STATUS reads 0x03 and the codes stay 48 (P3) |
| rate_change_parked | RATE = 1 in standby and RATE = 2 in sleep move k to LONG_K_1G2 and LONG_K_0G6 on the edge after the write edge, with no search and STATUS and codes kept, and the wake keeps them. RATE = 0 in high speed returns to LONG_K, and the short profile keeps k = 0 |
| power_and_rate_write_3 | Writes of 3 leave RATE and POWER as they were, high speed on and park low |

Run it on its own, together with the Icarus testbenches, with

    .venv/bin/python bench/logic.py

or through the sign-off tool with `signoff sim signoff/tahven.toml logic`. Either prints `failures` (failed cocotb cases plus failed Icarus checks) and `unknown_outputs` (from the reset testbench), and exits non-zero when a bench cannot run. With `--check` it also exits non-zero on any failed check, as a make target needs. The whole bench takes about 6 CPU seconds. On 2026-12-23 (commit 589a023, `signoff sim -j 1 signoff/tahven.toml logic`) it gave `failures = 0` and `unknown_outputs = 0` (25 cases, logic against the model at tt) in about 4 CPU seconds.

The planted fault `tests/faults/logic_pd_step.patch` makes the PD search step the same way as the PU search. With it applied to a copy of the project, the bench gave `failures = 75`: 9 of the 17 cocotb cases and 66 Icarus checks.

The planted fault `tests/faults/logic_power_wake_settle.patch` sends a wake from sleep straight to the high-speed settle, as a wake from standby goes, so the driver turns on before the regulator has settled. Applied to a copy of the project at commit 589a023, the bench gave `failures = 2`: the cocotb case sleep_entry_and_exit and the wake check of tb_ctrl. A copy whose sleep left park low gave the same two failures.

`tests/test_calibration.py` checks the model and `run` on a hand table whose answer is worked out in its comments (PU 49, PD 45, 50 word clocks), the sign of the offset, the failure cases, the committed tt parameters, and that a missing, truncated, short, NaN or incomplete parameter file fails.
