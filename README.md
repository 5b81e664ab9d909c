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

Every figure below is from the schematic (no block is drawn or extracted yet) and names the run that made it. Runs named `signoff sim ... --corner tt` were made one bench at a time while designing. The channels are board models and do not change with the chip corner.

| Figure | Value at tt | Specification | Run |
|---|---|---|---|
| Short channel loss at 1.2 GHz | 3.00 dB | 2.8 to 3.2 dB | `signoff sim signoff/tahven.toml channel --corner tt` |
| Long channel loss at 1.2 GHz | 14.01 dB | 13.7 to 14.3 dB | same |
| Ladder pulse against the inverse FFT of S21 | 0.87 % | at most 5 % | same |
| Long lane eye height at the receiver pads (code 27, k = 15) | 64.8 mV | at least 30 mV | `bench/lane.py long --codes 49,47`, the codes that the tt calibration held |
| Long lane eye width | 0.68 UI | at least 0.4 UI | same |
| Long lane bit errors | 0 of 254 bits (two PRBS7 periods) | 0 | same |
| Long lane energy | 4.73 pJ/bit | at most 12 pJ/bit | same |
| Pull-up after calibration, code 11, each side | 48.6 ohm | 42.5 to 57.5 ohm | `signoff sim signoff/tahven.toml zcal --corner tt --samples 0` |
| Pull-down after calibration, code 11, each side | 46.6 ohm | 42.5 to 57.5 ohm | same |
| Pull-up after calibration, code 27, each side | 48.5 and 49.0 ohm | 42.5 to 57.5 ohm | same |
| Pull-down after calibration, code 27, each side | 46.6 ohm | 42.5 to 57.5 ohm | same |
| Held PU and PD codes at codes 0, 11, 27, 31 | 45/46, 46/47, 49/47, 50/47 | 36 to 60 | `signoff sim signoff/tahven.toml dc --corner tt --samples 0` |
| DC swing at code 0 | 76.8 mVppd | at most 100 mVppd | same |
| DC swing at code 31 | 493.7 mVppd | at least 400 mVppd | same |
| De-emphasis at k = 0 and k = 15 (codes 11 and 27) | -0.006 dB, 9.53 dB | -0.1 to 0.1 dB, at least 9 dB | same |
| Smallest de-emphasis step | 0.37 dB | at least 0 dB | same |

The eye of the long lane at tt is in `doc/plots/eye_long_tt.png` and the channel loss in `doc/plots/channel_loss.png`. The figures at every corner and mismatch sample are in the sign-off report of each CI run (`build/signoff/tahven/spec/table.md`), and the rows not met yet are listed with their figures in `signoff/pending`.

A lane run costs about 30 CPU minutes (ngspice, one thread, 1,100 PSP transistors over about 190 ns), a calibration run about 5 and the dc bench about 13. `signoff run` runs them in parallel, and a whole run takes about an hour on 8 cores, over the 30-minute aim.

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
