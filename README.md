# Tahven

Tahven is one SLVS-style voltage-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It sends 2.4 Gb/s NRZ from a 16-bit word at 150 MHz through NMOS-over-NMOS driver legs, whose impedance the lane calibrates itself against an external 50 ohm resistor at the swing in use. De-emphasis moves legs from the main array to the post-cursor array, so the calibrated impedance holds. A register-selected profile serves a 3 cm board pair with 3 dB loss at 1.2 GHz (short) or a connector and flex with 14 dB (long).

```
                  wclk, sclk              ck300                ck0..ck270 (600 MHz)
                +------------+  ser8   +----------+  q[3:0]  +----------+  dm, dp  +-----------+  gates  +--------+
 data_in[15:0]->|  tx_ctrl   |-------->| tx_ser84 |--------->| tx_mux41 |--------->| tx_predrv |-------->| tx_drv |--> outp, outn
                |  logic     | 300Mb/s | 4 mux21  | 600 Mb/s | 4:1 main |  2.4Gb/s |  2 sides  |         | 2 sides|
                |            |         +----------+          | and post |          +-----------+         +--------+
                |            |-- leg codes, hs_en ---------------------------------------+                   ^ Vs
                |            |-- vs_code ----------------------> tx_vreg (DAC, LDO) -------------------------+
                |            |-- replica codes ----------------> tx_zcal_rep --zq, vhalf--> tx_zcal_cmp --+
                |            |<-- decision ----------------------------------------------------------------+
                +------------+
  tx_clkbuf buffers the bench phases, tx_clkdiv makes ck300, sclk and wclk.
```

The data path and the calibration are transistors in hand-written SPICE (`spice/`), the logic is SystemVerilog (`rtl/`), and the channels are the project's own coupled RLGC ladders (`bench/`). No compliance with a standard is claimed.

## Results

Every figure below is from the schematic (no block is drawn or extracted yet). Unless a row says otherwise, each comes from one `signoff run signoff/tahven.toml` in CI on a clean clone of commit 3509720 (2026-12-20, 72 minutes for the sign-off on 8 cores). Each lane run compares 254 bits, two PRBS7 periods after settling. That is a functional check, not an error rate. The calibration rows cover 8 fixed-seed mismatch samples at each corner, and the figure gives the range over both sides and all samples. The channels are board models and do not change with the chip corner.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Short channel loss at 1.2 GHz | 3.00 dB | same | same | 2.8 to 3.2 dB |
| Long channel loss at 1.2 GHz | 14.01 dB | same | same | 13.7 to 14.3 dB |
| Ladder pulse against the inverse FFT of S21, worse channel | 0.87 % | same | same | at most 5 % |
| Long lane: held PU and PD codes (code 27, k = 15) | 49, 47 | 55, 51 | 43, 43 | |
| Long lane eye height at the receiver pads | 64.8 mV | 59.1 mV | 69.7 mV | at least 30 mV |
| Long lane eye width | 0.68 UI | 0.66 UI | 0.71 UI | at least 0.4 UI |
| Long lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Long lane energy | 4.73 pJ/bit | 4.24 pJ/bit | 5.22 pJ/bit | at most 12 pJ/bit (tt) |
| Short lane: held PU and PD codes (code 11, k = 0) | 46, 47 | 51, 51 | 42, 43 | |
| Short lane eye height at the receiver pads | 125.4 mV | 114.5 mV | 135.7 mV | at least 80 mV |
| Short lane eye width | 0.85 UI | 0.74 UI | 0.89 UI | |
| Short lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Short lane energy (stretch) | 3.55 pJ/bit | 3.17 pJ/bit | 3.94 pJ/bit | at most 6 pJ/bit (tt) |
| Pull-up after calibration, code 11 | 47.6 to 49.9 ohm | 48.4 to 51.6 ohm | 47.2 to 48.6 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 11 | 46.6 to 47.7 ohm | 46.9 to 47.9 ohm | 45.6 to 46.7 ohm | 42.5 to 57.5 ohm |
| Pull-up after calibration, code 27 | 48.4 to 50.3 ohm | 51.0 to 54.6 ohm | 47.8 to 48.3 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 27 | 45.6 to 46.7 ohm | 46.9 to 47.9 ohm | 45.6 to 46.8 ohm | 42.5 to 57.5 ohm |
| DC swing at code 0 | 76.8 mVppd | 82.6 mVppd | 71.4 mVppd | at most 100 mVppd |
| DC swing at code 31 | 493.7 mVppd | 510.5 mVppd | 484.4 mVppd | at least 400 mVppd |
| De-emphasis at k = 0 (codes 11 and 27) | 0.00 dB | 0.00 dB | 0.00 dB | -0.1 to 0.1 dB |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.53 dB | 9.33 dB | 9.14 dB | at least 9 dB |
| Smallest de-emphasis step | 0.37 dB | 0.32 dB | 0 dB (codes 11 and 12 share their legs at N = 43) | at least 0 dB |
| Held codes at swing codes 0, 11, 27, 31 (no mismatch) | 45/46, 46/47, 49/47, 50/47 | 49/51, 51/51, 55/51, 58/52 | 41/42, 42/43, 43/43, 44/43 | 36 to 60 |

The eyes at tt are in `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png`, copied from the same CI run, and the channel loss is in `doc/plots/channel_loss.png`. Each CI run writes the whole table with every sample to `build/signoff/tahven/spec/table.md`. The rows not met yet are listed with their reasons in `signoff/pending`. The latency, the calibration time, the model, the logic bench and the flow are not built yet, so their rows are not measured, and neither is the stretch row timing_margin.

A lane run costs 30 to 50 CPU minutes (ngspice, one thread, 1,100 PSP transistors over about 190 ns), a calibration run about 4 and the dc bench about 16. `signoff run` runs them in parallel, and the whole CI job takes about 75 minutes on 8 cores, over the 30-minute aim.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every row of the specification from the project's benches (`signoff run signoff/tahven.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which lists every row not met yet with its reason and best figure, and every part of the specification not built yet.

## Setting up and running

The machine needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. Two commands set up a fresh machine and run the main job, the long-channel lane at typical, which writes its eye plot to `doc/plots/eye_long_tt.png`:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    make lane

One command passes the tests (the measurement code, the channel model and the logic's testbenches):

    make test

`bash .ci/run` is what CI runs: it installs what it uses, builds from source, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, with tx_ser84.sp and tx_lane.sp as the levels above |
| bench/ | ngspice decks, channel and receiver subcircuits, bench scripts and the measurement code |
| rtl/, tb/ | SystemVerilog, its Icarus testbenches and the d_cosim wrappers |
| model/ | The channel model in scikit-rf |
| signoff/ | tahven.toml, the locked limits copy and the pending list |
| doc/ | Design review table, design notes and plots |
| tests/ | Tests of the measurement code and channel model, with their inputs in tests/cases/ |
