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

RESULTS_TABLE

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
