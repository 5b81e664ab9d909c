# Logic in d_cosim

The lane benches run the logic inside ngspice through the d_cosim code model and Icarus (`simulation="ivlng"`). Two wrappers in `tb/` give the logic one input vector and one output vector, and `bench/cosim.py` connects them.

| Wrapper | Logic | Use |
|---|---|---|
| cosim_lane | tx_ctrl | Lane benches, high speed from override codes and a DC leg split |
| cosim_cal | tx_seq, tx_deemph and a schedule of driver measurement steps | zcal and dc benches: a calibration at one swing code followed by the impedance and de-emphasis steps |

## Using the helper

`cosim.setup(run_dir, top, defines)` writes `cosim_defs.svh` in the run folder, compiles the wrapper and the logic into `<top>.vvp` there, and returns the ngspice lines to paste into the deck. The deck must define the parameter vdd.

```python
lines = cosim.setup(run_dir, "cosim_lane", {"ZOVR_PU": 49, "ZOVR_PD": 47, "PROFILE": 1})
```

Inputs are sliced at vdd/2 by an adc_bridge with its least delay (1 ps). Outputs swing from 0 to vdd with 50 ps edges from a dac_bridge, and d_cosim delays them by 0.2 ns for the logic's clock-to-output. Pass `source_ohms` to place a resistor between each dac_bridge and its node.

## Defines

| Macro | Wrapper | Default | Meaning |
|---|---|---|---|
| POR_CLOCKS | cosim_cal | 4 | Word clocks of power-on reset |
| ZOVR_EN, ZOVR_PU, ZOVR_PD | cosim_lane | 1, 48, 48 | Override written first |
| SETTLE | cosim_cal | 8 | SETTLE value (cosim_lane always writes 0) |
| HS_SETTLE | cosim_lane | 1 | HS_SETTLE value |
| PROFILE | cosim_lane | 1 | Profile, written after every setting it uses because the write restarts bring-up |
| SWING, DEEMPH | cosim_lane | 27, 15 | Swing code and k, written only for the custom profile (2) |
| DATA_IN | cosim_lane | 16'h0000 | data_in of tx_ctrl, never sent because TEST is written at boot |
| MARK_WORDS | cosim_lane | not set | Latency bench: the boot writes TEST = 0, and a register on wclk drives data_in 200 ps after each edge, with the marked word after the MARK_WORDS-th edge that follows the edge setting STATUS[4] and zeros otherwise |
| MARK_WORD | cosim_lane | 16'h0001 | The marked word |
| DC_MUP, DC_PUP, DC_MDN, DC_PDN | cosim_lane | 0 | Leg split of the DC point, also the XOR mask of the leg outputs |
| HANDOVER_PS | cosim_lane | 7000 | Delay from STATUS[4] to the logic's own legs, in ps |
| STOP_PS | cosim_lane | 1000000 | Delay from STATUS[4] to finished, in ps |
| DRY_RUN | cosim_lane | not set | Clocks from inside the wrapper, for a run in Icarus alone |
| SWINGS, SWING0 to SWING3 | cosim_cal | 1, 11, 27, 0, 31 | Swing codes calibrated in turn |
| STEPS, HOLD | cosim_cal | 2, 3 | Measurement steps after each calibration and word clocks in each |

cosim_lane loads its registers at reset. A private clock inside the wrapper makes one edge for each write within 160 ps (ZOVR, SETTLE = 0, HS_SETTLE, then PROFILE, with SWING and DEEMPH before PROFILE for the custom profile, and TEST last), while tx_clkdiv still holds wclk low. The PROFILE write restarts bring-up, and the TEST edge moves the sequencer on from SETTLE to HS_WAIT, which turns high speed on. The PRBS source is still disabled at that edge, so it loads its seed and steps only on wclk. STATUS[4] is set at the first wclk edge, so the idle word is sent once and PRBS7 follows. The word sent before the idle word is the reset word (0).

d_cosim outputs are 0 at the DC point and reach the values of time zero only after its delay. The lane benches start from a DC leg split that is not 0, so cosim_lane sends every leg bit XORed with the DC split, and the bench inverts the bits that are 1 in the split before the lane's code inputs. The wrapper sends the DC split itself (0 after the XOR) until HANDOVER_PS after STATUS[4], and the logic's legs after that. With DRY_RUN defined, the wrapper prints the logic's legs two word clocks after STATUS[4] and ends, which the lane bench uses to choose the DC split.

cosim_cal restarts bring-up at each swing code and, once STATUS[0] is set, runs its measurement steps. Step 0 drives a one and step 1 a zero at k = 0. Steps 2k+2 and 2k+3 hold a transition bit and a repeated bit at de-emphasis code k. It also gives the driver arrays' gates at logic level (gate_p, gate_n, in tx_drv's port order), which the calibration benches use in place of the pre-drivers.

## Vectors and nodes

A bus bit is node `<port>_<bit>` and a single bit keeps its port name. An optional prefix goes in front of every node, and the digital nodes between the bridges and d_cosim add `d_` in front.

| Vector | Bits, least significant first |
|---|---|
| cosim_lane input | 0 wclk, 1 sclk, 2 cmp_out |
| cosim_lane output | 0-7 ser8_0..ser8_7, 8-13 mup_0..mup_5, 14-18 pup_0..pup_4, 19-24 mdn_0..mdn_5, 25-29 pdn_0..pdn_4 (each XORed with the DC split), 30 hs_en, 31-35 vs_code_0..vs_code_4, 36 vreg_en, 37 bleed, 38-42 status_0..status_4, 43 finished, 44 mark (high while data_in holds the marked word) |
| cosim_cal input | 0 wclk, 1 cmp_out |
| cosim_cal output | in the order of `PORTS["cosim_cal"]` in `bench/cosim.py` |

Each output vector leaves Icarus as ports of 32 bits from bit 0 up (dout_low and dout_high in cosim_lane, dout_0 to dout_3 in cosim_cal), and d_cosim lists every port from its most significant bit. `cosim.py` orders the nodes to match.

## Measured runs

These runs used ngspice 45 with one thread, pulse sources for wclk and sclk, 2 fF on each output and a 10 ps step limit. They were made with the first version of cosim_lane, which wrote seven registers after four power-on clocks and had no DC split, and with a calibration-only wrapper that cosim_cal has since replaced.

| Run | Result |
|---|---|
| cosim_lane, 1 us, ZOVR 48/45, PROFILE 1 | hs_en high at 69 ns, STATUS 10001, vs_code 27, mup/pup/mdn/pdn 32/16/30/15, 400 ser8 bits equal to PRBS7 from word 0 |
| cosim_zcal, 1.3 us, behavioural comparator at threshold 43.3 | codes 44 and 44, STATUS 10001, 44 word clocks from rep_en to done |
| cosim_zcal, behavioural comparator at threshold 30.5 | PU held 30, STATUS 01001, hs_en low, codes 48 |
| CPU time of the 1 us cosim_lane run | 9.6 to 10.9 s, against 1.6 s for the same deck with the logic and bridges replaced by resistors, so d_cosim adds about 8 to 9 s per simulated microsecond at this step |
