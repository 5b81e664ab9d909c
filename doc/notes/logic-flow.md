# Logic through the stock flow

tx_ctrl goes from `rtl/*.sv` to a routed GDS through the stock OpenROAD flow scripts (ORFS) on the ihp-sg13g2 platform. `flow/run.sh` runs the flow's own Makefile with `flow/config.mk` in a work folder, then times the routed design at the slow, fast and typical corners and runs the kit's KLayout DRC deck on the final GDS. Nothing that the flow writes is committed.

You run the flow alone with `make flow`, which works in `build/flow`. The sign-off bench `flow` (`bench/flow.py`) runs the same script in `$SIGNOFF_DIR` and prints its figures:

    signoff sim signoff/tahven.toml flow --out build/sim-flow

The script runs the OpenROAD steps on four threads unless you set `NUM_CORES`, because the flow is the last bench that the sign-off starts and its end sets the end of the rows. A step that fails, a report that is missing and a line that can't be read each stop the bench with no figure.

## Figures

The bench reads every figure from the routed design, 6_final.odb with the flow's OpenRCX parasitics in 6_final.spef, and from the logs and reports of the same run.

| Figure | Source | Meaning |
|---|---|---|
| setup_slack_ns, hold_slack_ns | `flow/sta.tcl` | Worst slack over the slow and fast corners, each timed in its own session with the 5 % derate of the SDC |
| route_violations | 5_2_route.log | Violations after the detailed router's last iteration |
| drc_violations | the report database of run_drc.py | Items over every rule of the kit's deck |
| sclk_to_ser8_max_slow_ns, sclk_to_ser8_min_fast_ns | `flow/sta.tcl` | Latest and earliest arrival at a ser8 port after the sclk edge at the sclk port |
| sclk_to_ser8_max_typ_ns, sclk_to_ser8_min_typ_ns | `flow/sta.tcl` | The same with the typical Liberty (sg13g2_stdcell_typ_1p20V_25C) |
| cells, core_area_um2 | 6_report.json | Standard cells without fillers, and the core area |
| flow_cpu_minutes, flow_wall_minutes | the bench | CPU time of the bench and its children, and its wall time |

Each ser8 delay covers the clock tree, the flop's clock-to-Q and the output buffer into the port's 50 fF, and it carries the derate of the SDC (late 1.05 on the latest, early 0.95 on the earliest). The STA script loads one Liberty at a time, because a generated clock's latency mixes corners when several are loaded in one session.

## Settings

| Variable | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog with its built-in read_slang |
| SYNTH_MEMORY_MAX_BITS | 5120 | tx_deemph's split table is a 1024 x 5 ROM of constants, which maps to gates |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C | The flow repairs both corners |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1, 0.08 ns | The repair aims this far above zero slack |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.6 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | One site between cells cut the router's first iterations |
| MAKE_TRACKS | `flow/make_tracks.tcl` | Metal1 to Metal5 on 0.48 um across and 0.42 um up, the cells' site and row grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | The SDC is read again once the tree is built, before the repair |
| FASTROUTE_TCL | `flow/fastroute.tcl` | Adjustment 0.3 on Metal2 to Metal5, and 1.0 on Metal2 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | The platform's decap fillers break rule M1.b |
| OR_SEED | 7 | The router's seed |

The SDC and `flow/post_cts.tcl` find their files through TAHVEN_FLOW_DIR and TAHVEN_SDC, which `flow/config.mk` sets. ORFS copies the SDC into its results folder before it reads it, so `[info script]` does not name the project's folder.

## Constraints

`flow/tx_ctrl.sdc` holds the constraints, and `flow/ser8_handoff.sdc` holds the two output delays of ser8 that the handoff bench gives (see the note on the ser8 hand-off).

| Constraint | Value |
|---|---|
| sclk, wclk | 3.333 ns and 6.666 ns on their ports, both rising at 0 |
| cmp_clk | wclk inverted, a generated clock on its port |
| Derate | 0.95 early and 1.05 late on cells and nets |
| Inputs | driven by sg13g2_buf_4 |
| Outputs | 50 fF each |
| rst_n, addr, wdata, we, data_in, cmp_out | 2.0 ns max and 0 min after the mean arrival of wclk at the registers |
| Every output but ser8 and cmp_clk | 2.0 ns max and 0 min before the mean arrival of wclk |
| ser8 | `flow/ser8_handoff.sdc`, against sclk at its port |
| wclk to the rising sclk flops | two sclk periods for setup, hold at the same edge |
| rst_n to the falling sclk flop | two sclk periods for recovery, removal against the falling edge before the wclk edge |

The clocks, the inputs and the lane outputs count from `at_mean_arrival wclk` of `/opt/signoff/sdc.tcl`, which is the wclk pin before the tree and the register nearest the mean arrival after it. The wclk period is written as exactly twice the sclk period. With 6.667 ns against 3.333 ns, OpenSTA would expand both to a common multiple and time the crossings against a few picoseconds.

cmp_clk is wclk inverted and gated by tx_seq, and it clocks the comparator. As an output timed against wclk it was a clock taken as data, and the flow's hold repair left it 0.04 ns short. As a generated clock it carries no output delay, so check_setup names it as the one unconstrained endpoint.

tx_ser16 loads ser8 and upper from the word only at the sclk edge that coincides with the wclk edge, so a word launched by wclk is taken two sclk periods later, and the multicycle path says so. Its hold check stays at the shared edge. The same exception covers the reset release into the rising sclk flops. The release comes with hs_en low through the settle, so a release that misses the first edge moves ser8 by one sclk period while no leg is driven. The falling-edge sample of the word toggle keeps its half period for data. Its reset release gets two sclk periods, because the toggle holds the flop's reset value until the wclk edge after the release. A reset synchroniser on sclk inside tx_ctrl would remove both reset exceptions.

## Results

Sign-off bench `flow` at tt, one core, worktree run of 21 December 2026 at commit afaf7ae (routed layout with OpenRCX parasitics). Runs on two cores and at commit bb56954, before the hold lines took `-end`, gave the same figures.

| Figure | slow | fast | typical |
|---|---|---|---|
| Worst setup slack (ns) | 0.087 | 0.503 | 0.353 |
| Worst hold slack (ns) | 0.202 | 0.081 | 0.126 |
| Latest ser8 arrival after sclk (ns) | 0.736 | 0.320 | 0.470 |
| Earliest ser8 arrival after sclk (ns) | 0.654 | 0.284 | 0.417 |

| Row | Figure | Limit |
|---|---|---|
| flow_setup_slack | 0.087 ns | at least 0 |
| flow_hold_slack | 0.081 ns | at least 0 |
| flow_route | 0 | 0 |
| flow_drc | 0 | 0 |

The worst setup path at the slow corner is the ser8 hand-off (ser8[6], which the file allows 0.823 ns), followed by the PRBS7 checker from data_in to its error count (0.105 ns). The worst hold path at the fast corner runs from data_in into the checker's received word, at the hold margin that the flow repairs to. The design has 2,371 standard cells in a core of 80,695 um2, about 40 % of it filled.

## Run time

The bench takes about 16 minutes on one core and 13 minutes on two, where only the OpenROAD steps use the second core. The table gives the CPU time of the one-core run.

| Step | CPU minutes |
|---|---|
| Synthesis, floorplan and placement | 0.8 |
| Clock tree, global route and their repairs | 1.8 |
| Detailed route | 5.4 |
| Fill and final report | 0.4 |
| Timing at three corners | 0.3 |
| Kit DRC, main deck | 1.5 |
| Kit DRC, extra deck | 4.8 |
| Bench in all | 15.7 |

The extra deck of the kit's DRC is the largest share after the router. `--disable_extra_rules` would bring the bench to about 11 minutes, at the cost of the rules that the main deck leaves out.

## What failed first

### The de-emphasis divider missed the word clock

The first synthesis mapped `floor((2 k N + 45) / 90)` in tx_deemph to a divider, whose path from the code registers to the leg registers took 7.7 ns at the slow corner against a 6.666 ns word clock. After the repair the flow still missed setup by 0.83 ns. tx_deemph now looks its post legs up in a table of all 1024 pairs of k and N, which the function that computes the same expression builds at elaboration. The split itself takes 2.6 ns at the slow corner. Yosys's SAT proof found the table equal to the divider for every input, and tb_deemph and the logic bench still pass.

### The router spent 15 CPU minutes on a small block

With an adjustment of 0.3 on every routing layer, the detailed router started from 750 violations, almost all of them Metal2 spacing and shorts beside the pin vias, and it took 15.5 CPU minutes to clear them. Every cell pin is reached from Metal2, and global routes on Metal2 ran through the pin columns. With Metal2 kept out of global routing (adjustment 1.0) and one site of padding between cells, the first iteration starts from about 380 violations and detailed routing takes under 5 CPU minutes. Wire length did not change.

| Variant (2,300 cells, two threads) | First iteration | Detailed routing, CPU minutes |
|---|---|---|
| Adjustment 0.3 on every layer | 750 | 15.5 |
| With one site of padding | 787 | 12.2 |
| Padding and 0.6 on Metal2 | 576 | 8.7 |
| Padding and 0.8 on Metal2 | 433 | 6.3 |
| Padding and 1.0 on Metal2 | 381 | 5.0 |

### Inputs missed hold against the wclk pin

With input delays against the wclk pin, a minimum input delay of 0 ns missed hold by up to 0.5 ns at the slow corner, because every register sits behind a tree of about 0.8 ns, and the repair would have put delay buffers on every input. The inputs come from logic on a tree of its own, so they now count from the mean arrival of wclk at the registers.

### The word and the reset missed the sclk flops

Once tx_ser16 took the word straight into ser8, the flow timed data_in to ser8 against the next sclk edge, one sclk period after the wclk edge, and the reset release against the falling sclk edge half a period after it. With global-route parasitics at the slow corner, the recovery check at the falling-edge flop missed by 1.28 ns, the rising sclk flops by up to 1.05 ns and the data paths by up to 0.07 ns. The multicycle paths above describe what tx_ser16 does, and every path then met.

Both hold lines carry `-end`. Between clocks of different periods, `-hold` counts periods of the launch clock by default, so `-hold 1` alone moved the hold check of the word into ser8 from the shared edge to -3.333 ns, and the worst hold slack of that path read 3.726 ns where the slack at the shared edge was 0.393 ns.

### DRC took longer on two cores than on one

run_drc.py with `--mp 2` starts one KLayout run for each of the 38 tables of the main deck, and each run reads the whole layout again. That cost 7.6 CPU minutes for the main deck against 2 minutes in one run, so the script runs the deck in one process. Flat mode took 6.8 CPU minutes for the main and extra decks, against 12 in deep mode. The extra deck takes 4.7 of them. Density is a rule of the whole die and is left out. The flow's GDS carries every pin on datatype 2 beside its drawing on datatype 0, so no pin needs copying before the deck reads it.
