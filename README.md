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

Every figure below comes from the schematic with tx_mux41 extracted, unless a row says otherwise: tx_mux41 is the one drawn block, and every bench of `signoff/tahven.toml` simulates its extracted netlist (capacitance only) and the schematic of every other block. The lane and model figures come from one `.ci/run` on a clean clone of commit 8909a6d (2026-12-20, with an empty HOME), and equal those of `signoff sim` of each bench at each corner on commit cb967be with tx_mux41's layout key. The other tables name their runs: the logic and regulator figures are from the CI run of commit d2e1617, before tx_mux41 was drawn and tx_clkbuf resized. Rows marked model come from the statistical model, whose parameters are block simulations at the same corner. Each lane run compares 254 bits, two PRBS7 periods after settling. That is a functional check, not an error rate. The calibration rows cover 8 fixed-seed mismatch samples at each corner, and the figure gives the range over both sides and all samples. The channels are board models and do not change with the chip corner.

### Lane on transistors

Each lane run first runs the logic's calibration against the model at the corner, loads the held codes through ZOVR and starts from the DC point with high speed on. The driver supply Vs is given over the comparison window.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Short channel loss at 1.2 GHz | 3.00 dB | same | same | 2.8 to 3.2 dB |
| Long channel loss at 1.2 GHz | 14.01 dB | same | same | 13.7 to 14.3 dB |
| Ladder pulse against the inverse FFT of S21, worse channel | 0.87 % | same | same | at most 5 % |
| Long lane: PU and PD codes from the model, k read back from the legs | 48, 45, k = 13 | 54, 49, k = 13 | 42, 40, k = 13 | |
| Long lane eye height at the receiver pads | 76.9 mV | 52.8 mV | 79.2 mV | at least 30 mV |
| Long lane eye width | 0.74 UI | 0.64 UI | 0.75 UI | at least 0.4 UI |
| Long lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Long lane energy | 5.20 pJ/bit | 4.72 pJ/bit | 5.69 pJ/bit | at most 12 pJ/bit (tt) |
| Long lane Vs over the window | 387.1 to 405.7 mV | 387.8 to 404.8 mV | 387.5 to 405.4 mV | 380 to 420 mV (project row) |
| Short lane: PU and PD codes from the model, k | 45, 45, k = 0 | 50, 49, k = 0 | 41, 41, k = 0 | |
| Short lane eye height at the receiver pads | 141.0 mV | 132.2 mV | 144.0 mV | at least 80 mV |
| Short lane eye width | 0.85 UI | 0.66 UI | 0.89 UI | |
| Short lane bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| Short lane energy (stretch) | 4.06 pJ/bit | 3.64 pJ/bit | 4.50 pJ/bit | at most 6 pJ/bit (tt) |
| Short lane Vs over the window | 196.0 to 201.7 mV | 195.6 to 201.5 mV | 196.3 to 201.9 mV | 190 to 210 mV (project row) |
| Pull-up after calibration, code 11 | 47.4 to 49.6 ohm | 48.1 to 50.1 ohm | 46.1 to 48.5 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 11 | 46.5 to 46.7 ohm | 46.8 to 47.9 ohm | 45.5 to 46.8 ohm | 42.5 to 57.5 ohm |
| Pull-up after calibration, code 27 | 47.8 to 49.0 ohm | 48.5 to 49.8 ohm | 46.6 to 47.9 ohm | 42.5 to 57.5 ohm |
| Pull-down after calibration, code 27 | 45.6 to 46.7 ohm | 46.8 to 47.9 ohm | 45.5 to 46.7 ohm | 42.5 to 57.5 ohm |
| DC swing at code 0 | 63.3 mVppd | 63.4 mVppd | 63.6 mVppd | at most 100 mVppd |
| DC swing at code 31 | 459.9 mVppd | 457.0 mVppd | 463.9 mVppd | at least 400 mVppd |
| De-emphasis at k = 0 (codes 11 and 27) | 0.00 dB | 0.00 dB | 0.00 dB | -0.1 to 0.1 dB |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.53 dB | 9.33 dB | 9.14 dB | at least 9 dB |
| Smallest de-emphasis step | 0.37 dB | 0.33 dB | 0 dB (codes 11 and 12 share their legs at N = 43) | at least 0 dB |
| Held codes at swing codes 0, 11, 27, 31 (dc bench, transistor calibration, no mismatch) | 45/46, 46/47, 49/47, 50/47 | 49/51, 51/51, 55/51, 58/52 | 41/42, 42/43, 43/43, 44/43 | 36 to 60 |
| Calibration errors (dc bench, zcal bench over 8 samples) | 0, 0 | 0, 0 | 0, 0 | 0 (project rows) |

Vs is lowest on PRBS7's longest runs of equal bits, 5 to 6 mV inside the band. In the CI run above, the transistor calibration of the zcal and dc benches held the PU code one higher and the PD code one to three higher than the logic does against the model. The comparator took each decision half a word clock after the code step, before its amplifier stages and vhalf had settled. Since commit 8939df0 the logic takes it 1.5 word clocks after the step, and the dc bench then holds codes within one of the model's at codes 11 and 27 at all three corners. The impedance, swing, de-emphasis and held-code rows above are from the CI run before that change. The note on the logic's calibration model gives the zcal figures at tt and the dc figures at every corner after it. Both sets of codes lie inside the window, and the impedance rows are taken on the transistor calibration.

### Model, logic and regulator

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Calibration time, start of the PU search to held codes, worse of codes 11 and 27 (model) | 49 word clocks | 59 | 38 | at most 200 |
| Model's long eye height at LONG_K = 13, 1e-12 with its stated noise and jitter (model) | 64.7 mV | 54.5 mV | 66.5 mV | at least 30 mV (project row) |
| Timing margin at 1e-12 on the long channel, stretch (model) | 0.60 UI | 0.48 UI | 0.64 UI | at least 0.25 UI |
| Model's short eye height, code 11, k = 0, 1e-12 (model) | 137.4 mV | 132.4 mV | 139.3 mV | |
| LONG_K's shortfall against the sweep's best (model) | 0 mV | 0 mV | 0 mV | at most 0.5 mV at ss_hot (project row) |
| Long eye on the flat variant of the long channel, k = 13, gates nothing (model) | 55.3 mV | 48.0 mV | 56.9 mV | |
| Model against transistors, long channel, over the lane bench's two PRBS7 periods (model and schematic) | not run yet | 20.4 %, not met (63.5 mV model, 52.8 mV lane) | not run yet | at most 20 % |
| Model against transistors, short channel, over the lane bench's two PRBS7 periods (model and schematic) | not run yet | 2.1 % (135.0 mV model, 132.2 mV lane) | not run yet | at most 20 % |
| Logic bench: failed checks, unknown outputs after reset (Icarus and cocotb) | 0, 0 | | | 0, 0 |
| Regulator start from enable, slowest of codes 0, 11, 27, 31 | 321 ns | 360 ns | 545 ns | at most 1707 ns, the default SETTLE (project row) |
| Regulator turn-on step, no load to Vs/106 at code 31, back within 1 % | 101 ns | 150 ns | 65 ns | at most 213 ns, the default HS_SETTLE (project row) |
| Regulator from code 27 to 11 with the bleed, error at the end of the default settle | -0.31 % | -0.26 % | -0.35 % | within 1 % (project row) |

The calibration time row is from the CI run before commit 8939df0, which gave each search decision two word clocks. The logic against the model now takes 80, 100 and 58 word clocks at tt, ss_hot and ff_cold (the note on the logic's calibration model).

Each lane bench compares the model with its own lane. It simulates the driver levels at its swing code and k, the pad edge and the serialiser's runs deck at the corner, and takes the model's eye over the lane's bits and window without noise or jitter. The model's agreement rows come from `signoff sim` of each lane bench at ss_hot on commit a91017f (2026-12-21), and the other corners have not been run on these benches yet. The former compare bench, which took the first PRBS7 period, gave 3.9 % at tt, 26.4 % at ss_hot and 1.5 % at ff_cold (CI run of commit 8909a6d). The extracted block switches a select about 35 ps later when its window's bit differs from the bit one word earlier, and the model now holds that term. The long channel still misses by 0.4 % at ss_hot (the note on the model against transistors).

The model states what it assumes: a random jitter of 1 ps rms for the bench phases (the transistors are silent in transient), the noise of the driver legs, termination and regulator from a `.noise` run (165 to 175 uV rms at the pads), and the serialiser's deterministic jitter from one PRBS7 period through tx_mux41 (window offsets, the delay of an edge after a run of equal bits and the delay of a bit that differs from the bit one word earlier, 111 ps peak to peak at ss_hot). A rate at 1e-12 is an estimate of the model, never a property that 254 simulated bits could show.

### LONG_K

The model sweeps k from 0 to 15 on the long channel at code 27 at each corner, and k = 13 gives the largest eye at all three, with tx_mux41 extracted as on the schematic. At ss_hot it wins by 2.1 mV over k = 15 (54.5 against 52.4 mV) and by 0.47 mV over k = 14 (54.0 mV). On the schematic it won there by 2.5 mV over k = 15 and by 0.14 mV over k = 14. Going from k = 15 to k = 13 lowers the de-emphasis from 9.4 to 7.6 dB, raises the model's eye height by 2.5 to 5.4 mV over the corners and narrows it by a little over 0.01 UI, because k = 15 over-equalises the 14 dB channel. The transistor lane does not rank the two codes the same way over its 254 bits: at ss_hot it gave 66.7 mV at k = 15 and 63.3 mV at k = 13 (lane bench design runs of 2026-12-20, codes 54 and 49). The row is met either way, and LONG_K stays the model's choice as the architecture defines it. With the word-change term in the model's jitter, k = 13 still wins at ss_hot, by only 0.085 mV over k = 14 (52.30 against 52.22 mV, `signoff sim` of the model bench on commit a91017f). In that run the long eye at 1e-12 is 52.3 mV and the timing margin 0.46 UI, against 54.5 mV and 0.48 UI in the table above.

### tx_mux41, drawn and extracted

tx_mux41 is the one drawn block. `layout/tx_mux41.py` draws it with klayout.db and the kit's PCells, and `signoff/tx_mux41.toml` signs it off on its own: DRC with the kit's KLayout deck, LVS, a capacitance-only extraction and one row on the block, the shortest pulse on dm, dmb, dp and dpb with the word 0x0086 repeated (R2). Its layout key in `signoff/tahven.toml` puts the extracted block into every lane, model and compare run.

| Figure (extracted, `signoff run signoff/tx_mux41.toml` on the layout of commit cb967be, 2026-12-20) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Size | 118.96 x 63.26 um, 7,525 um2 | | | |
| DRC errors, LVS | 0, 248 devices and 18 ports match | | | 0, matched |
| Wiring capacitance | 778 fF | | | |
| Shortest pulse with 0x0086 repeated (R2) | 0.883 UI | 0.765 UI | 0.910 UI | at least 0.5 UI |
| Worst edge placement error of the four outputs | 0.153 UI | 0.297 UI | 0.118 UI | at most 0.05 UI (project goal, listed) |
| Complement skew, worse of dm and dp | 27.3 ps | 38.1 ps | 25.2 ps | under 10 ps (project goal, listed) |

The edge placement and skew goals are missed, and the note on tx_mux41 edge timing records nine attempts and the cause. The first floor plan, with the flops above both select bands and a shield on each side of every phase, gave only 0.536 UI at ss_hot and lost isolated bits in the lane there (23.4 mV, 8 errors on the long channel). The present one puts the flop bands between the select bands and drops the shields, and the same netlist then passes every lane row at every corner. The layout is `doc/plots/tx_mux41_layout.png`.

| Change from schematic to extracted tx_mux41 (lane benches) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Long eye height | 77.1 to 76.9 mV | 67.2 to 52.8 mV | 78.5 to 79.2 mV |
| Long eye width | 0.73 to 0.74 UI | 0.71 to 0.64 UI | 0.75 to 0.75 UI |
| Short eye height | 142.6 to 141.0 mV | 137.8 to 132.2 mV | 144.9 to 144.0 mV |
| Short eye width | 0.87 to 0.85 UI | 0.78 to 0.66 UI | 0.90 to 0.89 UI |
| Long lane energy | 5.04 to 5.20 pJ/bit | 4.57 to 4.72 pJ/bit | 5.52 to 5.69 pJ/bit |

The schematic figures are from the CI run of commit 5c475c1 (the long lane at ss_hot from `signoff sim` of commit acba159). The wiring costs the eye mostly at ss_hot, where the select windows are slowest, and it puts the long lane's energy at tt 0.20 pJ/bit over the architecture's 5 pJ/bit target (the limit is 12).

### Plots

The eyes at tt are `doc/plots/eye_long_tt.png` and `doc/plots/eye_short_tt.png` (schematic with tx_mux41 extracted, copied from the lane runs above), the statistical eye and the bathtub of the long channel at tt are `doc/plots/stat_eye_long_tt.png` and `doc/plots/bathtub_long_tt.png` (model, from the model run at tt above), the training trace of the calibration against the model at tt is `doc/plots/training_trace.png`, and the channel loss is `doc/plots/channel_loss.png`. Each CI run writes the whole table with every sample to `build/signoff/tahven/spec/table.md`. The rows not met yet are listed with their reasons in `signoff/pending`. The latency bench and the flow are not built yet, so their rows are not measured.

### Simulation cost

Every bench simulates what its own figures need, runs one ngspice at a time and reads no file that another bench wrote. Each command bench prints its CPU minutes (`cpu_minutes`, ngspice with one thread and the bench's own Python and Icarus), and a lane bench also prints those of its lane deck (`lane_cpu_minutes`) and of the block decks of its comparison (`block_cpu_minutes`). The figures below are from the CI run of commit 8909a6d, with the tahven sign-off on seven cores and tx_mux41's on one, before the lane benches took on the comparison. On commit a91017f at ss_hot, lane_long took 39.3 CPU minutes (33.6 for the lane deck and 5.1 for the block decks), lane_short 32.3 (26.9 and 4.9), and the model bench 7.7.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane_long (tx_mux41 extracted) | 47.3 | 42.5 | 53.2 |
| lane_short (tx_mux41 extracted) | 35.4 | 31.9 | 40.4 |
| zcal, one mismatch sample with both swing codes | 2.4 to 10.4 over all corners | | |
| dc (four calibrations, two at a time) | 7.7 | 10.6 | 6.7 |
| model (run-length deck as two half-period runs beside the other block decks) | 11.5 | 11.1 | 11.2 |
| tx_mux41's own sign-off, three corners on one core | 25 minutes in all | | |

That CI run took 72 minutes from the start of `.ci/run` (22:56 to 00:08), of which the tahven sign-off spent 61 minutes on the rows and 10 on the faults. It ended in SIGNOFF OPEN for tahven, with every failing row on the pending list, and SIGNOFF PASS for tx_mux41. lane_long at ff_cold is the longest run (about 57 minutes of wall time), so the lane benches may take 75 minutes. The run before it, on commit 376c41a with eight cores for the lane beside three for tx_mux41, lost that run to its old 60-minute time-out.

Since then the lane deck runs with ngspice's KLU solver, reaches high speed 8.3 ns sooner and has half the cells in the long ladder, with the same window and checks. `signoff sim` at tt on commit 3fc3eb2 took 23.9 CPU minutes for lane_short and 26.1 for lane_long, against 35.4 and 47.3 in the table (the note on the lane run time).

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
| `make model-plots` | The model bench at tt, with its statistical eye and bathtub | about 9 minutes |
| `make training-trace` | The training trace from the tt parameter set | seconds |
| `make calibration-cases` | Regenerates the tt parameter set of the logic bench from block simulations | about 1 minute |
| `make vreg` | The regulator's start-up and turn-on step benches at the three corners | about 3 minutes |
| `make window` | The held codes at swing codes 0 and 31 over 8 mismatch samples at each corner | about 50 minutes |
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
