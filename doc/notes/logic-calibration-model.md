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

The node is zq while sel_pd is low and the junction while it is high. The comparator is strobed on each rising edge of cmp_clk (the falling edge of wclk), and cmp_out changes at once. tx_ctrl registers it on the next rising edge of wclk. cmp_out is held low while cmp_en is low. Software writes SETTLE = 0 and then the profile of the swing code (PROFILE 0 for code 11, PROFILE 1 for code 27, otherwise SWING and PROFILE 2).

`replica.reference()` gives the held codes, STATUS and word clocks that the architecture's rules give for the same model, without the logic. Each search costs 8 arming clocks, its decisions and one clock to change state, and a time-out ends after 73.

## Results

Parameters from the schematic and codes from the logic against the model, from `python -m model.calibration parameters 11,27 FILE` under `signoff sim` at each corner (2026-12-20). The transistor codes are those of the lane and dc benches in the README (schematic, commit 3509720).

| Corner | Swing code | Vs (mV) | vhalf (mV) | Offset (mV) | Model PU, PD | Word clocks | Transistor PU, PD |
|---|---|---|---|---|---|---|---|
| tt | 11 | 199.12 | 99.73 | 0.070 | 45, 45 | 46 | 46, 47 |
| tt | 27 | 398.59 | 199.63 | 0.070 | 48, 45 | 49 | 49, 47 |
| ss_hot | 11 | 199.13 | 99.76 | 0.055 | 50, 49 | 55 | 51, 51 |
| ss_hot | 27 | 398.62 | 199.69 | 0.055 | 54, 49 | 59 | 55, 51 |
| ff_cold | 11 | 199.12 | 99.72 | 0.070 | 41, 41 | 38 | 42, 43 |
| ff_cold | 27 | 398.56 | 199.60 | 0.055 | 42, 40 | 38 | 43, 43 |

The transistor calibration holds the PU one code higher and the PD two or three codes higher than the model at every corner. Both differences point the way a lagging vcal would push them, because vcal is strobed half a word clock after each code step behind the input switch and the comparator's input capacitance. That cause has not been checked. The calibration time stays far inside the specification's 200 word clocks in every case, and the logic bounds it at 111.

![Calibration trace at tt](../plots/training_trace.png)

`doc/plots/training_trace.png` shows the code and the decision of both searches against word clock at tt. You remake it with

    .venv/bin/python -m model.calibration plot tests/cases/calibration_tt.json doc/plots/training_trace.png

## Self-checking bench

`tb/test_ctrl.py` is a cocotb bench on tx_ctrl with the model at tt from `tests/cases/calibration_tt.json`. Each case is one test, and a case fails when any of its named checks misses. Every case also checks that no output is unknown at any word clock edge after reset.

| Case | Checks |
|---|---|
| bring_up_short_profile, bring_up_long_profile | Held codes, STATUS and word clocks equal the model's search, swing code, CODES, leg split at k = 0 and at LONG_K, idle word during the high-speed settle, replica and comparator off |
| rext_5_ohm, rext_499_ohm, rext_5000_ohm | PU time-out, window error and PU time-out, codes 48, within 144 word clocks, high speed off for 40 word clocks after |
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

Run it on its own, together with the Icarus testbenches, with

    .venv/bin/python bench/logic.py

or through the sign-off tool with `signoff sim signoff/tahven.toml logic`. Either prints `failures` (failed cocotb cases plus failed Icarus checks) and `unknown_outputs` (from the reset testbench), and exits non-zero when a bench cannot run. With `--check` it also exits non-zero on any failed check, as a make target needs. The whole bench takes about 6 CPU seconds. On 2026-12-20 it gave `failures = 0` and `unknown_outputs = 0` (17 cases, logic against the model at tt).

The planted fault `tests/faults/logic_pd_step.patch` makes the PD search step the same way as the PU search. With it applied to a copy of the project, the bench gave `failures = 75`: 9 of the 17 cocotb cases and 66 Icarus checks.

`tests/test_calibration.py` checks the model and `run` on a hand table whose answer is worked out in its comments (PU 49, PD 45, 50 word clocks), the sign of the offset, the failure cases, the committed tt parameters, and that a missing, truncated, short, NaN or incomplete parameter file fails.
