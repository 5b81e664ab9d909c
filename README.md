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

The data path and the calibration are transistors in hand-written SPICE (`spice/`), the logic is SystemVerilog (`rtl/`), and the channels are the project's own coupled RLGC ladders (`bench/`). The model (`model/`) is Python with NumPy, SciPy, scikit-rf and matplotlib. It builds a statistical eye from pulse responses whose parameters come from block simulations at each corner, and cocotb runs the logic against its replica and comparator to give the calibration codes that every lane bench loads. No compliance with a standard is claimed.

## Results

Every figure below comes from the schematic with tx_mux41 extracted, unless a row says otherwise: tx_mux41 is the one drawn block, and every bench of `signoff/tahven.toml` simulates its extracted netlist (capacitance only) and the schematic of every other block. Unless a table names another run, the figures come from one `.ci/run` on a clean clone of commit efdd4e2 (2026-12-21, with an empty HOME), with the pulse select of tx_mux41 (attempt 12), the 10u leg switch and the calibration that decides 1.5 word clocks after each code step. Rows marked model come from the statistical model, whose parameters are block simulations at the same corner. Each lane run compares 254 bits, two PRBS7 periods after settling. That is a functional check, not an error rate. The calibration rows cover 8 fixed-seed mismatch samples at each corner, and the figure gives the range over both sides and all samples. The channels are board models and do not change with the chip corner.

### Lane on transistors

Each lane run first runs the logic's calibration against the model at the corner, loads the held codes through ZOVR and starts from the DC point with high speed on. The driver supply Vs is given over the comparison window.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Short channel loss at 1.2 GHz | 3.00 dB | same | same | 2.8 to 3.2 dB |
| Long channel loss at 1.2 GHz | 14.02 dB | same | same | 13.7 to 14.3 dB |
| Ladder pulse against the inverse FFT of S21, worse channel | 0.87 % | same | same | at most 5 % |
| Long lane: PU and PD codes from the model, k read back from the legs | 46, 44, k = 13 | 52, 49, k = 13 | 41, 40, k = 13 | |
| Long lane eye height at the receiver pads | 76.4 mV | 76.0 mV | 78.0 mV | at least 30 mV |
| Long lane eye width | 0.76 UI | 0.74 UI | 0.77 UI | at least 0.4 UI |
| Long lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Long lane energy | 5.78 pJ/bit | 5.28 pJ/bit | 6.33 pJ/bit | at most 12 pJ/bit (tt) |
| Long lane Vs over the window | 387.4 to 405.5 mV | 387.3 to 405.2 mV | 387.2 to 405.5 mV | 380 to 420 mV (project row) |
| Short lane: PU and PD codes from the model, k | 44, 44, k = 0 | 49, 48, k = 0 | 40, 40, k = 0 | |
| Short lane eye height at the receiver pads | 142.7 mV | 140.8 mV | 144.5 mV | at least 80 mV |
| Short lane eye width | 0.93 UI | 0.90 UI | 0.94 UI | |
| Short lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Short lane energy (stretch) | 4.63 pJ/bit | 4.18 pJ/bit | 5.10 pJ/bit | at most 6 pJ/bit (tt) |
| Short lane Vs over the window | 195.0 to 202.0 mV | 194.5 to 201.6 mV | 195.6 to 202.2 mV | 190 to 210 mV (project row) |
| Pull-up after calibration, code 11 | 47.5 to 49.8 ohm | 48.8 to 51.0 ohm | 47.6 to 48.9 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 11 | 48.0 to 49.2 ohm | 48.1 to 49.1 ohm | 47.2 to 48.5 ohm | 42.5 to 57.5 ohm |
| Pull-up after calibration, code 27 | 48.1 to 49.4 ohm | 48.8 to 50.0 ohm | 47.5 to 48.9 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 27 | 48.0 to 49.2 ohm | 48.0 to 49.1 ohm | 47.1 to 48.5 ohm | 42.5 to 57.5 ohm |
| DC swing at code 0 | 62.9 mVppd | 63.0 mVppd | 63.2 mVppd | at most 100 mVppd |
| DC swing at code 31 | 454.2 mVppd | 451.1 mVppd | 458.2 mVppd | at least 400 mVppd |
| De-emphasis at k = 0 (codes 11 and 27) | 0.00 dB | 0.00 dB | 0.00 dB | -0.1 to 0.1 dB |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.34 dB | 9.16 dB | 9.12 dB | at least 9 dB |
| Smallest de-emphasis step, lower of codes 11 and 27 | 0.39 dB | 0.35 dB | 0.00 dB | at least 0 dB |
| Held codes at swing codes 0, 11, 27, 31 (dc bench, transistor calibration, no mismatch) | 44/45, 45/45, 46/45, 47/45 | 48/49, 49/49, 52/49, 54/49 | 40/41, 40/40, 41/40, 42/41 | 36 to 60 |
| Calibration errors (dc bench, zcal bench over 8 samples) | 0, 0 | 0, 0 | 0, 0 | 0 (project rows) |

Vs is lowest on PRBS7's longest runs of equal bits, 4.5 to 7.4 mV inside the band. The smallest de-emphasis step is 0 dB at ff_cold because two neighbouring k codes give the same post legs at that corner's N, which the specification allows. The transistor calibration of the dc bench holds codes within one of the model's at codes 11 and 27 at all three corners, since the comparator decides 1.5 word clocks after each code step (the note on the logic's calibration model).

### Model, logic and regulator

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Calibration time, start of the PU search to held codes, worse of codes 11 and 27 (model) | 74 word clocks | 96 | 56 | at most 200 |
| Model's long eye height at LONG_K = 13, 1e-12 with its stated noise and jitter (model) | 65.8 mV | 64.1 mV | 66.1 mV | at least 30 mV (project row) |
| Timing margin at 1e-12 on the long channel, stretch (model) | 0.66 UI | 0.63 UI | 0.68 UI | at least 0.25 UI |
| Model's short eye height, code 11, k = 0, 1e-12 (model) | 136.8 mV | 135.7 mV | 137.8 mV | |
| LONG_K's shortfall against the sweep's best (model) | 0.00 mV | 0.00 mV | 0.00 mV | at most 0.5 mV at ss_hot (project row) |
| Long eye on the flat variant of the long channel, k = 13, gates nothing (model) | 52.3 mV | 51.0 mV | 56.1 mV | |
| Model against transistors, long channel, over the lane bench's two PRBS7 periods (model and schematic) | 3.3 % (79.0 mV model, 76.4 mV lane) | 2.2 % (77.6 mV model, 76.0 mV lane) | 1.1 % (78.9 mV model, 78.0 mV lane) | at most 20 % |
| Model against transistors, short channel, over the lane bench's two PRBS7 periods (model and schematic) | 0.8 % (141.6 mV model, 142.7 mV lane) | 0.8 % (139.6 mV model, 140.8 mV lane) | 0.9 % (143.1 mV model, 144.5 mV lane) | at most 20 % |
| Serialiser's word-change delay, fitted on the runs deck (model parameter) | 0.17 ps | 0.20 ps | 0.12 ps | |
| Logic bench: failed checks, unknown outputs after reset (Icarus and cocotb) | 0, 0 | | | 0, 0 |
| Regulator start from enable, slowest of codes 0, 11, 27, 31 | 321 ns | 360 ns | 545 ns | at most 1707 ns, the default SETTLE (project row) |
| Regulator turn-on step, no load to Vs/106 at code 31, back within 1 % | 101 ns | 150 ns | 65 ns | at most 213 ns, the default HS_SETTLE (project row) |
| Regulator from code 27 to 11 with the bleed, error at the end of the default settle | -0.31 % | -0.26 % | -0.35 % | within 1 % (project row) |

Each lane bench compares the model with its own lane. Before its lane deck it simulates the regulator at its swing code, the driver levels at its swing code and k, the pad edge and the serialiser's runs deck at the corner, one deck at a time, and it takes the model's eye over the lane's bits and window without noise or jitter. The runs deck sends one PRBS7 period through tx_mux41 and fits a delay for each window and direction, for the run before each edge and for a bit that differs from the bit one word earlier. With the pulse select that last term is under 1 ps. With the previous select it was 35 ps at ss_hot, and the long channel missed by 20.4 % there (the note on the model against transistors).

The model states what it assumes: a random jitter of 1 ps rms for the bench phases (the transistors are silent in transient), the noise of the driver legs, termination and regulator from a `.noise` run (172 uV rms at the pads at tt), and the serialiser's deterministic jitter from one PRBS7 period through tx_mux41 (23 ps peak to peak at tt). A rate at 1e-12 is an estimate of the model, never a property that 254 simulated bits could show.

### LONG_K

The model sweeps k from 0 to 15 on the long channel at code 27 at each corner, and k = 13 gives the largest eye at all three. At ss_hot it gives 64.1 mV, against 62.7 mV at k = 14 and 60.1 mV at k = 15, so the shortfall row holds with margin, where it won by only 0.085 mV with the previous select. Going from k = 15 to k = 13 lowers the de-emphasis from about 9.4 to 7.6 dB, because k = 15 over-equalises the 14 dB channel. The transistor lane ranks them the same way at ss_hot: 76.0, 72.9 and 67.7 mV at k = 13, 14 and 15 (k = 13 from the CI run, k = 14 and 15 from `signoff sim` of lane_long with LONG_K changed in a scratch copy, 2026-12-21, the note on the choice of LONG_K).

### tx_mux41, drawn and extracted

tx_mux41 is the one drawn block. It retimes its four inputs with master-slave flops whose second slave stage gives the complement bit at the same time as the true one, and it selects each window with a NAND2 of the bit and a 25 % pulse that is made once from the phases and shared by the four outputs, so that no node carries the previous word into its window. `layout/tx_mux41.py` draws it with klayout.db and the kit's PCells, and `signoff/tx_mux41.toml` signs it off on its own: DRC with the kit's KLayout deck, LVS, a capacitance-only extraction and one row on the block, the shortest pulse on dm, dmb, dp and dpb with the word 0x0086 repeated (R2). Its layout key in `signoff/tahven.toml` puts the extracted block into every lane and model run.

| Figure (extracted, `signoff run signoff/tx_mux41.toml` in the CI run) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Size | 134.96 x 79.70 um, 10,756 um2 | | | |
| DRC errors, LVS | 0, 340 devices and 18 ports match | | | 0, matched |
| Wiring capacitance | 1,030 fF | | | |
| Shortest pulse with 0x0086 repeated (R2) | 0.960 UI | 0.930 UI | 0.975 UI | at least 0.5 UI |
| Worst edge placement error of the four outputs, 0x0086 | 0.040 UI | 0.070 UI | 0.025 UI | at most 0.05 UI (project goal, listed) |
| Worst edge placement error, 0x0F0F (every window toggles) | 0.018 UI | 0.027 UI | 0.008 UI | at most 0.05 UI (project goal) |
| Complement skew, dm and dp, 0x0086 | 11.9 and 6.6 ps | 15.1 and 9.9 ps | 6.5 and 2.1 ps | under 10 ps (project goal, listed) |
| Worst phase error at the tx_mux41 pins, rising and falling | 2.5 ps | 4.4 ps | 3.6 ps | within 5 ps (project goal) |
| Energy of tx_mux41, of tx_clkbuf with tx_clkdiv held in reset | 0.61, 0.71 pJ/bit | 0.54, 0.63 pJ/bit | 0.68, 0.80 pJ/bit | 0.6 pJ/bit for tx_mux41 (architecture's budget) |

The phases are within 5 ps and a window's delay changes by at most 1.7 ps with the previous word's bit. The edge placement and skew goals are met on dp and dpb at every corner, and missed on dm and dmb at ss_hot and on the dm skew at tt, where the edges that window 0 opens come early. The note on tx_mux41 edge timing records the twelve attempts, and signoff/pending lists the goals. The layout is `doc/plots/tx_mux41_layout.png`.

| Lane figure, previous select (attempt 9) to pulse select (attempt 12), both extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| Long eye height | 76.9 to 76.4 mV | 52.8 to 76.0 mV | 79.2 to 78.0 mV |
| Long eye width | 0.74 to 0.76 UI | 0.64 to 0.74 UI | 0.75 to 0.77 UI |
| Short eye height | 141.0 to 142.7 mV | 132.2 to 140.8 mV | 144.0 to 144.5 mV |
| Short eye width | 0.85 to 0.93 UI | 0.66 to 0.90 UI | 0.89 to 0.94 UI |
| Long lane energy | 5.20 to 5.78 pJ/bit | 4.72 to 5.28 pJ/bit | 5.69 to 6.33 pJ/bit |

The attempt 9 figures are from the CI run of commit 8909a6d. The energy rise comes from the larger select and clock chains and from the wider leg switch, whose gates load the pre-drivers more, and it puts the long lane at tt 0.78 pJ/bit over the architecture's 5 pJ/bit target (the limit is 12).

### Plots

The eyes at tt are `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png` (schematic with tx_mux41 extracted), and the statistical eye and the bathtub of the long channel at tt are `doc/plots/stat_eye_long_tt.png` and `doc/plots/bathtub_long_tt.png` (model). All four are copied from the runs of the CI run of commit 4055bea, whose design is the same as that of commit efdd4e2. The training trace of the calibration against the model at tt is `doc/plots/training_trace.png`, and the channel loss is `doc/plots/channel_loss.png`. Each CI run writes the whole table with every sample to `build/signoff/tahven/spec/table.md`. The rows not met yet are listed with their reasons in `signoff/pending`. The latency bench and the flow are not built yet, so their rows are not measured.

### Simulation cost

Every bench simulates what its own figures need, runs one ngspice at a time (the dc bench runs its calibrations two at a time) and reads no file that another bench wrote. Each command bench prints its CPU minutes (`cpu_minutes`, ngspice with one thread and the bench's own Python and Icarus), and a lane bench also prints those of its lane deck (`lane_cpu_minutes`) and of the block decks of its comparison (`block_cpu_minutes`). The lane deck runs with ngspice's KLU solver, reaches high speed 4 ns after the start and has half the cells of the earlier long ladder (the note on the lane run time). The figures below are from the CI run, with the tahven sign-off on seven cores and tx_mux41's on one.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long, lane deck and block decks | 35.9 (29.0 and 6.2) | 31.2 (24.4 and 6.2) | 40.2 (33.3 and 6.3) |
| lane_short, lane deck and block decks | 32.6 (26.1 and 6.0) | 30.2 (23.7 and 5.8) | 36.6 (30.1 and 6.0) |
| zcal, one mismatch sample with both swing codes | 2.9 to 3.9 | 3.4 to 4.3 | 2.3 to 3.0 |
| dc (four calibrations, two at a time) | 12.4 | 10.6 | 8.2 |
| model | 10.6 | 10.0 | 10.2 |

That CI run took 76 minutes from the start of `.ci/run` (06:51 to 08:08), of which the tahven sign-off spent 55 minutes on the rows and 20 on the faults, with 346 CPU minutes in the command benches of the rows. lane_long at ff_cold, the longest bench, took 41 minutes of wall time against its 75-minute time-out. tx_mux41's own sign-off ran beside it on one core. The run ended in SIGNOFF OPEN for tahven, with every failing row on the pending list, and SIGNOFF PASS for tx_mux41.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every row of the specification from the project's benches (`signoff run signoff/tahven.toml`), and the drawn tx_mux41 on its own (`signoff run signoff/tx_mux41.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which lists every row not met yet with its reason and best figure, and every part of the specification not built yet.

## Setting up and running

The machine needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module as `$PYTHON_EXE` and `signoff`. `make build` compiles the logic, checks the channel ladders and draws tx_mux41 into `build/gds/tx_mux41.gds`, which both sign-off configurations read. Two commands set up a fresh machine and run the main job, the long-channel lane at typical, which writes its eye plot to `doc/plots/eye_long_tt.png`:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    make lane

One command passes the tests (the measurement code, the model, the channel model, the bench scripts' measurements and the logic's testbenches):

    make test

`bash .ci/run` is what CI runs: it installs what it uses, builds from source, runs `signoff run` on every configuration in `signoff/`, prints the pending list and runs `make test`.

These targets run outside CI, and their results are recorded in the notes under `doc/notes/`:

| Target | What it runs | CPU |
|---|---|---|
| `make logic` | The logic bench: 17 cocotb cases on tx_ctrl against the model's replica and comparator, and the Icarus testbenches | seconds |
| `make model-plots` | The model bench at tt, with its statistical eye and bathtub | about 11 minutes |
| `make training-trace` | The training trace from the tt parameter set | seconds |
| `make calibration-cases` | Regenerates the tt parameter set of the logic bench from block simulations | about 1 minute |
| `make vreg` | The regulator's start-up and turn-on step benches at the three corners | about 3 minutes |
| `make window` | The held codes at swing codes 0 and 31 over 8 mismatch samples at each locked corner, or at the corners of WINDOW_CORNERS (ss_cold among them) | about 50 minutes |
| `make crossed` | Each block's bench once at the four crossed corners of `crossed/tahven_crossed.toml` | about 70 minutes |
| `make layout-plot` | Draws tx_mux41 and renews `doc/plots/tx_mux41_layout.png` | seconds |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, with tx_ser84.sp and tx_lane.sp as the levels above |
| bench/ | ngspice decks, channel and receiver subcircuits and bench scripts |
| rtl/, tb/ | SystemVerilog, its Icarus testbenches, the cocotb bench and the d_cosim wrappers |
| model/ | The statistical model, its block simulations, the channel model, the calibration model and the measurement code |
| layout/ | The tx_mux41 layout script and its plot script |
| signoff/ | tahven.toml, tx_mux41.toml, the locked limits copy and the pending list |
| crossed/ | The configuration of the crossed corners, run outside CI |
| doc/ | Design review table, design notes and plots |
| tests/ | Tests of the model, the measurement code and the bench scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
