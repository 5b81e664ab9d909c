# Logic in d_cosim

The lane benches run the logic inside ngspice through the d_cosim code model and Icarus (`simulation="ivlng"`). Two wrappers in `tb/` give the logic one input vector and one output vector, and `bench/cosim.py` connects them.

| Wrapper | Logic | Use |
|---|---|---|
| cosim_lane | tx_ctrl | Lane and latency benches, high speed from override codes |
| cosim_zcal | tx_seq with tx_zcal_fsm | Calibration alone against the transistors |
| cosim_cal | tx_seq, tx_deemph and a schedule of driver measurement steps | zcal bench, calibration at each swing code followed by the impedance and de-emphasis steps |

## Using the helper

`cosim.setup(run_dir, top, defines)` writes `cosim_defs.svh` in the run folder, compiles the wrapper and the logic into `<top>.vvp` there, and returns the ngspice lines to paste into the deck. The deck must define the parameter vdd.

```python
lines = cosim.setup(run_dir, "cosim_lane", {"ZOVR_PU": 49, "ZOVR_PD": 47, "PROFILE": 1})
```

Inputs are sliced at vdd/2 by an adc_bridge with its least delay (1 ps). Outputs swing from 0 to vdd with 50 ps edges from a dac_bridge, and d_cosim delays them by 0.2 ns for the logic's clock-to-output. Pass `source_ohms` to place a resistor between each dac_bridge and its node.

## Defines

| Macro | Wrapper | Default | Meaning |
|---|---|---|---|
| POR_CLOCKS | both | 4 | Word clocks of power-on reset |
| ZOVR_EN, ZOVR_PU, ZOVR_PD | cosim_lane | 1, 48, 48 | Override written first |
| SETTLE | both | 0 (lane), 1 (zcal) | SETTLE value |
| SWING, DEEMPH | both, cosim_lane | 27, 15 (lane), 11 (zcal) | Custom swing and k, and the zcal swing code |
| PROFILE | cosim_lane | 1 | Profile written before start |
| TEST | cosim_lane | 1 | PRBS source |
| DATA_IN | cosim_lane | 16'h0000 | Word sent when TEST is 0 |
| LONG_K | cosim_lane | 15 | k of the long profile |
| START | cosim_zcal | 2 | Word clocks after reset at which bring-up starts |

After reset, cosim_lane writes one register per word clock in this order: ZOVR, SETTLE, SWING, DEEMPH, PROFILE, TEST and CTRL start. With the defaults, hs_en rises about 10 word clocks after the first wclk edge.

## Vectors and nodes

A bus bit is node `<port>_<bit>` and a single bit keeps its port name. An optional prefix goes in front of every node, and the digital nodes between the bridges and d_cosim add `d_` in front.

| Vector | Bits, least significant first |
|---|---|
| cosim_lane input | 0 wclk, 1 sclk, 2 cmp_out |
| cosim_lane output | 0-7 ser8_0..ser8_7, 8-13 mup_0..mup_5, 14-18 pup_0..pup_4, 19-24 mdn_0..mdn_5, 25-29 pdn_0..pdn_4, 30 hs_en, 31-35 vs_code_0..vs_code_4, 36 vreg_en, 37 bleed, 38-42 status_0..status_4 |
| cosim_zcal input | 0 wclk, 1 cmp_out |
| cosim_zcal output | 0 vreg_en, 1 bleed, 2 rep_en, 3 cmp_en, 4 cmp_clk, 5 sel_pd, 6-11 rpu_0..rpu_5, 12-17 rpd_0..rpd_5, 18-22 vs_code_0..vs_code_4, 23-28 code_pu_0..code_pu_5, 29-34 code_pd_0..code_pd_5, 35 hs_en, 36-40 status_0..status_4 |

Each output vector leaves Icarus as ports of 32 bits from bit 0 up (dout_low, then dout_mid in cosim_cal, then dout_high with the rest), and d_cosim lists every port from its most significant bit. `cosim.py` orders the nodes to match.

In the zcal bench with k = 0, the driver's main codes equal code_pu and code_pd and its post codes are 0.

## Measured runs

These runs used ngspice 45 with one thread, pulse sources for wclk and sclk, 2 fF on each output and a 10 ps step limit.

| Run | Result |
|---|---|
| cosim_lane, 1 us, ZOVR 48/45, PROFILE 1 | hs_en high at 69 ns, STATUS 10001, vs_code 27, mup/pup/mdn/pdn 32/16/30/15, 400 ser8 bits equal to PRBS7 from word 0 |
| cosim_zcal, 1.3 us, behavioural comparator at threshold 43.3 | codes 44 and 44, STATUS 10001, 44 word clocks from rep_en to done |
| cosim_zcal, behavioural comparator at threshold 30.5 | PU held 30, STATUS 01001, hs_en low, codes 48 |
| CPU time of the 1 us cosim_lane run | 9.6 to 10.9 s, against 1.6 s for the same deck with the logic and bridges replaced by resistors, so d_cosim adds about 8 to 9 s per simulated microsecond at this step |
