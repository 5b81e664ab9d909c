# Tahven

Tahven is one SLVS-style voltage-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It sends 2.4 Gb/s NRZ from a 16-bit word at 150 MHz through NMOS-over-NMOS driver legs, whose impedance the lane calibrates against an external 50 ohm resistor at the swing in use. De-emphasis moves legs from the main array to the post-cursor array, so the calibrated impedance holds, and a register-selected profile serves a 3 cm board pair with 3 dB loss at 1.2 GHz (short) or a connector and flex with 14 dB (long).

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

The data path and the calibration are transistors in hand-written SPICE (`spice/`), the logic is SystemVerilog (`rtl/`), and the channels are the project's own coupled RLGC ladders (`bench/`). The model (`model/`) is Python with NumPy, SciPy, scikit-rf and matplotlib, and cocotb connects the logic to it. Every package is used as named, with no substitute, at the versions pinned in `requirements.txt`. No compliance with a standard is claimed.

Between frames the lane can park in standby, with the regulator on, or in sleep, with it off. Both keep the calibrated codes and hold the pads at 0 V, so the lane returns to high speed without a new search (POWER). With the phases at 300 or 150 MHz it runs at 1.2 or 0.6 Gb/s, and RATE gives the long profile a de-emphasis code of its own at each rate.

The receiver slice that will take the lane's pads at the far end is being built beside it. Its first blocks are in `spice/`: rx_term, a termination of 50 ohm a side to a decoupled common node that the receiver calibrates against its own external resistor with the transmitter's search and comparator, rx_ctle, a front end with two peaking settings, and rx_samp, a trimmed StrongARM sampler, one on each phase. They are signed off by their own configuration, `signoff/rx.toml`. The phase interpolator, the deserializer, the receiver's logic and the whole link come later.

The [datasheet](doc/datasheet.md) gives the pins, the registers, the bring-up sequence, the profiles and every figure. The design notes in [doc/notes/](doc/notes/) record each block's design, the problems met with their cause and fix, and the runs behind the figures.

## Results

Every figure comes from the CI run of commit c9ec541 (`.ci/run` on a clean clone with an empty HOME, 2026-12-23) unless its row names another run. It repeated every lane, block and model figure of the earlier run of commit 883acd9 to the printed digits. In that run tahven ended SIGNOFF PASS with all 67 rows (the specification's and the project's, the power states, the drift and the rates among them), each drawn block ended SIGNOFF PASS with its layout fault caught, and `make test` passed. In the Source column, lane means the whole lane with tx_mux41, tx_clkbuf and tx_drv extracted, every other block as its schematic and each of the four phases driven from 50 ohm with 50 ps edges, blocks means the blocks that the bench needs, with the drawn ones among them extracted, and model means the statistical model, whose parameters come from block simulations at the same corner. A lane run compares 254 bits, which is a functional check and not an error rate, and a figure at 1e-12 is an estimate of the model.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Long eye height at the receiver pads | 69.0 mV | 75.9 mV | 77.5 mV | at least 30 mV | lane_long, lane |
| Long eye width | 0.78 UI | 0.78 UI | 0.80 UI | at least 0.4 UI | lane_long, lane |
| Short eye height at the receiver pads | 132.1 mV | 137.7 mV | 141.1 mV | at least 80 mV | lane_short, lane |
| Short eye width | 0.90 UI | 0.95 UI | 0.96 UI | | lane_short, lane |
| Bit errors, long and short | 0 and 0 of 254 | 0 and 0 of 254 | 0 and 0 of 254 | 0 | lane_long and lane_short, lane |
| Pull-up and pull-down after calibration, codes 11 and 27, 8 mismatch samples | 48.9 to 51.4 ohm | 47.9 to 50.2 ohm | 46.9 to 49.4 ohm | 42.5 to 57.5 ohm | zcal, blocks |
| DC swing from code 0 to code 31 | 62.6 to 450.1 mVppd | 62.4 to 452.6 mVppd | 62.8 to 455.2 mVppd | at most 100 and at least 400 mVppd | dc, blocks |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.20 dB | 9.53 dB | 9.14 dB | at least 9 dB, never decreasing | dc, blocks |
| Differential return loss up to 1.2 GHz | 10.87 dB | 10.64 dB | 10.45 dB | at least 10 dB (project row) | return_loss, blocks |
| Common mode at the pads into the transmitter test load, peak to peak, worse of k = 0 and LONG_K | 7.0 mV | 8.3 mV | 12.5 mV | at most 20 mV (project row) | drv_cm, blocks |
| Common mode at the transmitter pads in the lane, peak to peak, long and short | 13.2 and 20.1 mV | 13.7 and 22.6 mV | 15.2 and 25.3 mV | printed | lane_long and lane_short, lane |
| Energy per bit, long profile | 4.29 pJ | 4.67 pJ | 5.21 pJ | at most 12 pJ at tt | lane_long, lane |
| Energy per bit, short profile (stretch row) | 3.15 pJ | 3.54 pJ | 3.82 pJ | at most 6 pJ at tt | lane_short, lane |
| Calibration time, worse of codes 11 and 27 | 102 word clocks | 80 word clocks | 60 word clocks | at most 200 | model |
| Timing margin at 1e-12, long channel (stretch row) | 0.66 UI | 0.68 UI | 0.70 UI | at least 0.25 UI | model |
| Model against the lane, long and short channel | 7.0 and 5.0 % | 3.2 and 2.2 % | 2.3 and 1.2 % | at most 20 % | lane_long and lane_short, model and lane |
| Latency, worse of the two profiles | 4.36 ns | 4.19 ns | 4.07 ns | at most 20 ns | latency, lane |
| Logic after the stock OpenROAD flow: worst setup and hold slack, router and DRC violations | 0.057 and 0.084 ns, 0 and 0, at the slow and fast corners with a 5 % derate | | | at least 0 ns, 0 violations | flow bench, routed layout |

The drawn blocks are signed off on their own in the same run: tx_mux41 (13,298 um2), tx_clkbuf (2,642 um2) and one side of tx_drv (21,036 um2, two in the lane) each pass DRC, LVS and their row at the three corners, and each catches its layout fault. The [datasheet](doc/datasheet.md) gives their figures and plots.

### Power states, drift and rates

These are project rows of `signoff/tahven.toml`, from the same CI run, in the long profile at each corner's held codes. The datasheet gives the full tables.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Standby current, 25 and 85 C, phases stopped | 214 and 207 uA | 245 and 238 uA | 285 and 280 uA | at most 400 uA | power, lane |
| Sleep current, 25 and 85 C, phases stopped | 0.13 and 0.21 uA | 0.19 and 0.73 uA | 0.62 and 3.79 uA | at most 10 and 100 uA | power, lane |
| Entry: errors up to the cut, pads below 5 mV after the park edge, largest pulse after it | 0 of 71, 8.58 ns, 4.2 mV | 0 of 71, 8.33 ns, 4.3 mV | 0 of 71, 8.26 ns, 4.3 mV | 0, at most 20 ns, at most 20 mV | power, lane |
| Exits from standby and sleep: Vs at STATUS[4], Vs on data, errors | within 0.47 %, -3.38 to +2.07 %, 0 of 127 | within 0.30 %, -2.98 to +2.01 %, 0 of 127 | within 0.38 %, -2.97 to +1.85 %, 0 of 127 | 1 %, 5 %, 0 | power_exit, blocks |
| Held impedance at -40 and 85 C, codes 11 and 27 | 47.50 to 50.32 ohm | 47.59 to 50.19 ohm | 48.06 to 50.34 ohm | 42.5 to 57.5 ohm | drift, blocks |
| Long eye at 1e-12 at 1.2 and 0.6 Gb/s (k = 8 and 7) | 117.5 and 181.4 mV | 119.6 and 183.0 mV | 120.7 and 183.2 mV | shortfall against the sweep's best within 0.5 mV at ss_hot | model |

The lane at 1.2 and 0.6 Gb/s runs outside CI (`make lane-1g2`, `make lane-0g6`, long channel at ss_hot, 254 bits, on commit 65f8011): eye 128.1 and 186.3 mV with no error, 5.51 and 8.00 pJ/bit, latency 8.12 and 15.62 ns. At 0.6 Gb/s Vs reaches 420.3 mV against its 420 mV band (Open items).

### Receiver slice

The receiver's rows are the project's own, in `signoff/rx.toml`, and its blocks are schematics. Figures are from the CI runs of commits 749bc0e and 2ddd0e5 (the same circuits; the later run only takes rx_ctle's transient at a 10 ps step), in each of which rx ended SIGNOFF OPEN on the one row on the pending list and caught its fault. Ranges are over 8 mismatch samples where marked.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Bench |
|---|---|---|---|---|---|
| Termination a side after calibration, 31 and 225 mV of common mode, 8 samples | 46.2 to 51.4 ohm | 46.1 to 50.4 ohm | 45.7 to 49.5 ohm | 42.5 to 57.5 ohm | rx_zcal |
| Held termination code, 8 samples | 54 to 56 | 48 to 50 | 43 to 45 | 36 to 60 | rx_zcal |
| rx_ctle gain at 1.2 GHz, long setting, four samplers as load | 6.69 dB | 7.45 dB | 8.09 dB | at least 6 dB | rx_ctle |
| rx_ctle output common mode | 287 mV | 302 mV | 318 mV | 200 to 400 mV | rx_ctle |
| Sampler offset after trim, 8 samples | at most 1.50 mV | at most 1.62 mV | at most 1.62 mV | at most 2 mV | rx_samp |
| Sampler clock to output, 5 mV, 8 samples | 361 to 441 ps | 266 to 291 ps | 188 to 206 ps | at most 417 ps (open at ss_hot) | rx_samp |
| Bit errors through each channel, long and short | 0 and 0 of 254 | 0 and 0 of 254 | 0 and 0 of 254 | 0 | rx_front |
| Energy of rx_ctle and four rx_samp, long profile | 0.79 pJ/bit | 1.03 pJ/bit | 1.36 pJ/bit | printed | rx_front |

| Receiver bench | CPU minutes a corner (CI run of c9ec541) | Wall, worst run (c9ec541) | Wall, worst run (2ddd0e5) | Time-out |
|---|---|---|---|---|
| rx_zcal, each of 8 samples | 0.17 | 0.3 | 0.4 | 4 |
| rx_samp, each of 8 samples | 0.42 | 0.7 | 1.1 | 4 |
| rx_ctle | not printed (0.75 alone at the 10 ps step) | 0.8 | 1.3 | 5 |
| rx_front, both channels | 7.6 to 8.6 | 11.5 | 15.4 | 25 |

The CPU figures of rx_zcal and rx_samp are those of their first sample at tt. The run of 2ddd0e5 shared the machine with other simulations (load average 11 to 24 on 8 cores, against about 10 for CI alone), and rx_front at tt took 15.4 minutes of wall time, over half of its time-out. It passed, and in the CI run of commit c9ec541, with CI's own load, it took 11.5 minutes, within half.

## Latency

Latency runs from the wclk edge that takes in a word to the differential crossing at the transmitter pads that starts its bit 0 (limit 20 ns, target 10 ns). The logic used to register each word on wclk and hand it to its 16:8 stage half a word clock later. tx_ser16 now takes data_in into ser8 at the wclk edge itself, which removes one clocked stage.

| Stage from data_in to the pads | Before the cut | After the cut |
|---|---|---|
| Word register in tx_ctrl (wclk) | at the taking edge | removed |
| ser8 of tx_ser16 (sclk) takes bit 0 | 3.77 ns | 0.44 ns |
| tx_mux21 of tx_ser84 (ck300) passes it to q0 | 5.79 ns | 2.45 ns |
| tx_mux41 (retimed on ck270, selected in window 0) puts it on dm | 7.12 ns | 3.79 ns |
| Crossing at the transmitter pads, long and short profile | 7.38 and 7.41 ns | 4.05 and 4.07 ns |

Every time counts from the wclk edge that takes in the marked word. Both columns come from the latency bench at tt, on the schematic with tx_mux41 extracted and a logic delay of 0.40 ns, in worktree runs of 2026-12-21 (commit c08896b before the cut, commit 48ac191 after it). They still stand as the comparison of the cut, because both columns were taken on the same lane. The cut takes exactly half a word clock (3.33 ns) off every stage after the logic. With the drawn blocks and the routed logic delay of 0.47 ns, the CI run of commit 883acd9 gave 4.19 ns at tt (worse of the two profiles).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every row of the specification from the project's benches:

    signoff run signoff/tahven.toml

`signoff run signoff/tx_mux41.toml`, `signoff/tx_clkbuf.toml` and `signoff/tx_drv.toml` sign off the drawn blocks on their own, and `signoff run signoff/rx.toml` signs off the receiver's blocks on the project's own rows. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`. CI must finish within 90 minutes on 8 cores, and every bench must end within half of its time-out on a loaded machine. The CI run of commit c9ec541 took 78 minutes on an earlier machine. On a slower machine (eight cores of a 2.0 GHz Xeon), the CI run of commit d6ddf78 took 110 minutes (86 for tahven's rows and 22 for its four faults, which run after them), with every configuration's verdict as in the run of c9ec541, and its benches took the CPU minutes and minutes of wall time below (each bench on one core beside eight others; the dc, model and zcal benches run a few ngspice processes at once, so their wall time can be under their CPU time). Both the total and the benches marked in the table miss the budget, and the list of open items carries them.

| Bench | ss_hot, CPU / wall | tt, CPU / wall | ff_cold, CPU / wall | Time-out, minutes |
|---|---|---|---|---|
| lane_long | 24.6 / 27.9 | 25.9 / 29.6 | 30.4 / 34.7 | 75 |
| lane_short | 23.1 / 25.9 | 25.4 / 28.6 | 30.7 / 35.4 | 75 |
| latency (CPU of its two lane decks) | 6.8 / 11.7 | 7.2 / 12.8 | 8.4 / 13.5 | 40 |
| power_exit (over half) | 16.3 / 17.0 | 19.4 / 20.0 | 19.8 / 20.4 | 30 |
| power | 11.7 / 11.7 | 12.1 / 12.2 | 14.0 / 14.0 | 30 |
| drv_cm (over half) | 11.6 / 12.1 | 11.6 / 12.2 | 11.7 / 12.1 | 19 |
| model (over half at tt) | 12.2 / 9.6 | 12.0 / 11.0 | 12.3 / 9.3 | 20 |
| dc | 10.1 / 6.0 | 8.7 / 4.7 | 7.7 / 4.8 | 40 |
| zcal, the slowest of 8 samples | 11.4 / 15.4 | 10.1 / 11.6 | 9.3 / 15.5 | 40 |
| drift | 4.1 / 4.1 | 3.3 / 3.3 | 2.7 / 2.7 | 10 |
| return_loss | 1.0 / 1.0 | 1.0 / 1.0 | 1.0 / 1.0 | 10 |
| handoff | 1.6 / 1.6 | 1.6 / 1.6 | 1.4 / 1.4 | 10 |
| flow (no corners) | | 12.7 / 9.7 | | 45 |
| tx_mux41's mux41 and mux41_prbs, wall (mux41_prbs over half) | 14.9 and 18.4 | 8.3 and 15.8 | 13.1 and 22.4 | 30 each |
| tx_drv's drv_edge, wall | 8.4 | 5.0 | 6.4 | 30 |
| rx's rx_front, wall (over half) | 20.2 | 20.7 | 12.9 | 25 |

Wall times are read from the run folders' file times. The lane benches' CPU includes their block decks (5.8 to 6.3 CPU minutes), and their lane decks took 16.8 to 24.0 CPU minutes.

## Setting up and running

The machine needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module as `$PYTHON_EXE`, and `signoff`. These two commands set up a fresh clone and run the main job, the long-channel lane at typical, which builds what it reads and writes its eye plot to `build/plots/eye_long_tt.png`:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    make lane

`make build` compiles the logic, checks the channel ladders, draws the three drawn blocks (tx_mux41, tx_clkbuf and tx_drv) into `build/gds/`, and extracts each of them into `build/extracted/`. The lane's configuration simulates the extracted netlists with each group of parallel equal devices written as one device with a multiplier (`layout/merge_parallel.py`), and each block's own configuration simulates the extraction as it comes. Every target that simulates runs `make build` first. `make lane` leaves the committed files as they are, and the documentation targets below renew the committed plots.

One command runs the tests of the measurement code, the model, the channel model, the bench scripts and the logic's testbenches:

    make test

`bash .ci/run` is what CI runs. It installs what it uses, builds from source, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs `make test`.

These targets run outside CI, and the notes record their results.

| Target | What it runs | CPU |
|---|---|---|
| `make logic` | The logic bench: 25 cocotb cases on tx_ctrl against the model's replica and comparator, and the Icarus testbenches | seconds |
| `make model-plots` | The model bench at tt, with its statistical eye and bathtub | about 11 minutes |
| `make training-trace` | The training trace from the tt parameter set | seconds |
| `make calibration-cases` | Regenerates the tt parameter set of the logic bench from block simulations | about 1 minute |
| `make vreg` | The regulator's start-up and turn-on step benches at the three corners | about 3 minutes |
| `make window` | The held codes at swing codes 0 and 31 over 8 mismatch samples at each locked corner, or at the corners of WINDOW_CORNERS (ss_cold among them) | about 50 minutes |
| `make crossed` | Each block's bench once at the four crossed corners of `crossed/tahven_crossed.toml`, then the receiver's calibration bench rx_zcal at ss_cold over 8 mismatch samples (`crossed/rx_crossed.toml`) | about 72 minutes |
| `make lane-1g2`, `make lane-0g6` | The long-channel lane at 1.2 or 0.6 Gb/s at ss_hot (`rates/rates.toml`), with the model's comparison and the idle word's latency | about 20 and 30 minutes |
| `make layout-plot` | Draws the drawn blocks and renews their plots in `doc/plots/` | seconds |
| `make doc-eyes` | Runs both lane benches at CORNER (default tt) and renews their eye plots in `doc/plots/` | about 80 CPU minutes |

## Repository layout

| Folder | Contents |
|---|---|
| spice/ | One block a file, with tx_ser84.sp and tx_lane.sp as the levels above |
| rtl/, tb/ | SystemVerilog, its Icarus testbenches, the cocotb bench and the d_cosim wrappers |
| bench/ | ngspice decks, channel and receiver subcircuits and bench scripts |
| model/ | The statistical model, its block simulations, the channel model, the calibration model and the measurement code |
| layout/ | One layout script a drawn block (tx_mux41, tx_clkbuf, tx_drv), the plot script and the parallel-device merge of the extracted netlists |
| signoff/ | tahven.toml, one configuration a drawn block (tx_mux41.toml, tx_clkbuf.toml, tx_drv.toml), the receiver's rx.toml, the locked limits copy and the pending list |
| crossed/ | The configurations of the crossed corners (the lane's, and the receiver's at ss_cold), run outside CI |
| rates/ | The configuration of the lane at 1.2 and 0.6 Gb/s, run outside CI |
| doc/ | The datasheet, the design review table, the design notes and the plots |
| tests/ | Tests with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## Open items

`signoff/pending` lists the transmitter's two design goals still missed, the Vs row of the lane at 0.6 Gb/s (outside CI), the wall time of tx_mux41's PRBS7 bench, the wall time of CI and of four more benches on a slower machine, one row of the receiver, and the receiver's parts that the link brings. No row of the specification is on it, so tahven and the drawn blocks end SIGNOFF PASS, and rx ends SIGNOFF OPEN on its one row.

- rx:spec:rx_samp_clk_to_q, the sampler's clock to output at ss_hot: one of 8 samples takes 441 ps at 0.40 V of common mode against 417 ps (1 UI), after three recorded attempts. A sampler that met it loaded rx_ctle so heavily that the front end's gain at 1.2 GHz fell to 2.8 dB against its 6 dB row, and the narrower preamplifier that restores the gain slows the latch. The note on the receiver sampler records the attempts.
- rx_clkpi, rx_des84, rx_ctrl and rx_link: the phase interpolator, the deserializer, the receiver's logic and the link rows, which are not built yet.

- tx_predrv_edges, the pre-driver's energy goal: both pre-drivers draw 1.45 pJ/bit in the long profile at tt on bench/tb_drv.sp against the goal of 1.4, after three recorded attempts. The pad edge ratio and the gate skew, which were on the same item, now meet their budgets at the three corners.
- tahven_rates:spec:long_vs_high_0g6, the highest Vs of the lane at 0.6 Gb/s at ss_hot: 420.3 mV against 420 mV, because seven alternating bits last 11.7 ns at that rate and only tx_vreg's decap answers within that time. Every other row of the lane at 1.2 and 0.6 Gb/s is met (the note on the lane at 1.2 and 0.6 Gb/s).
- tx_mux41_timing, the project's own edge, skew and energy goals for the drawn tx_mux41, judged on PRBS7 as well as on two words. Window 0 is no longer early, but PRBS7 still moves edges by up to 0.087 UI at ss_hot, the complement skew reaches 19 ps, and the block draws 0.73 to 0.91 pJ/bit on PRBS7 against 0.6. These goals are not rows of the specification, and every lane row is met with the block as drawn.

The datasheet's open items section gives the figures.
