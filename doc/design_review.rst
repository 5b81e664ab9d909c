Design review findings
======================

The lane plan was reviewed before design work by readers who had no part in it. They worked concrete cases through the specification and the plan and reported only faults they could show. A second reading of the plan added the cases S1 to S3. The table keeps each finding, the fix that the design carries, and the test or run that covers it. A run named here is a bench of ``signoff/tahven.toml`` or a testbench under ``tb/`` or ``bench/``, and its figures are from the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - De-emphasis at k = 15 is round(N/3) post legs, so N = 22, 25, 28 and 31 give 8.79 to 9.00 dB, under the 9 dB limit. Mixed PU and PD codes fail too (22 and 34 give 8.92 dB).
     - Blocks deemph_max
     - The calibrated codes must stay within 36 to 60 at every corner and swing code, where the ideal worst case is 9.08 dB (N = 37). A held code outside the window keeps high speed off. This fix is in the logic (tx_seq and tx_deemph).
     - ``tb/tb_deemph.sv`` checks every (N_pu, N_pd) pair in 36 to 60 at k = 0 to 15 against the formula, and the ideal level at k = 15 for every N (worst 9.085 dB at N = 37). The dc bench prints the codes it used beside deemph_max_db at each corner.
   * - R2
     - The post select of window 0 read q3 retimed on ck90, the edge that closes window 0, and window 2 read q1 retimed on ck270. The hold margin was a race, and the word 0x0086 repeated showed a runt on dp.
     - Costs eye width, can block prbs_corners
     - tx_mux41 latches q3 again on ck270 and q1 again on ck90 for the post select of windows 0 and 2, so every post input is stable at least 1 UI on each side of its window.
     - The row min_pulse of ``signoff/tx_mux41.toml``: ``bench/tb_mux41.sp`` sends 0x0086 repeated through tx_clkbuf into the extracted block, loaded by both pre-drivers, and prints the shortest pulse on dm, dmb, dp and dpb. On the extracted block of the present floor plan it gave 0.883, 0.765 and 0.910 UI at tt, ss_hot and ff_cold (``signoff run signoff/tx_mux41.toml``, 2026-12-20). The first drawing lost a post bit in every word at ss_hot, and the note on tx_mux41 edge timing records the attempts that mended it. Every lane bench simulates the extracted block. From schematic to extracted, the long eye changed by -0.2, -14.4 and +0.7 mV in height and +0.01, -0.07 and 0 UI in width at tt, ss_hot and ff_cold (77.1, 67.2 and 78.5 mV to 76.9, 52.8 and 79.2 mV), and the short eye by -1.6, -5.6 and -0.9 mV and -0.02, -0.12 and -0.01 UI, with 0 errors in 254 bits on both channels at every corner (lane benches by ``signoff sim``, commit cb967be with the layout key).
   * - R3
     - At ss_hot and code 27 a bare NMOS pull-up is 1.16 to 1.21 times more resistive at 3Vs/4 than at Vs/2, so a perfect calibration reads 57.5 to 60.5 ohm.
     - Blocks pullup_400
     - Every unit leg is an NMOS switch in series with an rppd resistor that carries about 90 % of the leg at tt. rsil is not used in legs.
     - ``bench/tb_leg.sp`` prints r_pu_ratio (1.0023, 1.0053 and 1.0011 at code 27 for tt, ss_hot and ff_cold). The zcal bench prints the replica pull-up at Vs/2 (replica_pu_half_ohm) and the driver pull-up at its driving point over it (pu_3q_over_half) at each corner.
   * - R4
     - Bring-up on transistors in the latency bench costs at least 4,176 UI, about 70 CPU minutes a corner.
     - Blocks latency and the CI aim
     - SETTLE and ZOVR registers. The lane benches load held codes through ZOVR, set SETTLE to its least value and start from the DC point. This fix is in the logic (tx_regs and tx_seq).
     - The logic bench's case ``settle_reset_value`` and ``tb/tb_ctrl.sv`` check that SETTLE resets to 256 word clocks and that ZOVR loads the codes. The lane benches use both.
   * - R5
     - After a change from the long to the short profile nothing loads Vs during the settle step, and a PMOS pass cannot sink, so the PU search starts with Vs near 400 mV.
     - Costs impedance margin
     - tx_vreg has a switched bleed on Vs that tx_seq turns on during the settle step.
     - The project row vreg_bleed_settle: ``bench/tb_vreg.sp`` steps the code from 27 to 11 with the driver off and the bleed on, and prints vs_error_pct at the end of the default settle. The logic bench's case ``profile_long_then_short`` checks that PROFILE 1 then 0 holds the codes of a cold start.
   * - R6
     - With a 499 ohm resistor the PU search walks down to code 3, the PD follows and STATUS reads done with about 580 ohm per side. A search stuck at 0 or 63 was caught only by luck.
     - Silent failure
     - A search held at 0 or 63 ends in its time-out. A held code outside 36 to 60 sets STATUS[3], keeps high speed off and holds the default codes. This fix is in the logic (tx_zcal_fsm and tx_seq).
     - The logic bench's cases ``rext_5_ohm``, ``rext_499_ohm``, ``rext_5000_ohm``, ``comparator_stuck_high`` and ``comparator_stuck_low``, against the model's replica and comparator, each end with an error bit set and high speed off.
   * - R7
     - CTRL held both start and the PRBS source, so changing the source restarted bring-up. PROFILE = 3 restarted bring-up with no swing or k defined.
     - Link drop, unknown state
     - CTRL.start clears itself, the PRBS source is in its own TEST register, and a write of PROFILE = 3 is ignored. This fix is in the logic (tx_regs).
     - The logic bench's case ``test_and_profile_3_in_traffic`` writes TEST and PROFILE = 3 with high speed on and checks that STATUS and the codes stay and that no output is unknown.
   * - R8
     - With the comparator inputs swapped for the PD search, its offset doubles in the PD (53 ohm at the 200 mVppd code with 1.5 mV).
     - Budget error
     - The calibration node always goes to the comparator's positive input, and tx_zcal_fsm reverses its step direction for the PD, so the offset cancels in the PD.
     - The logic bench's case ``pd_search_direction`` and ``tb/tb_zcal_fsm.sv`` check that the PD search steps up while the node is above Vs/2, and the fault ``logic_pd_step`` fails logic_failures. The zcal bench takes the two decisions that end each search and prints the node minus vhalf that the comparator called low (cmp_offset_above_mv) and called high (cmp_offset_below_mv), which bound the offset it sees. Where the bounds cross, their gap is the comparator's memory of earlier strobes (0.3 mV at tt, code 11). ``bench/tb_cmp.sp`` measures the offset alone: sigma 0.43 to 0.45 mV over 8 samples at tt.
   * - S1
     - The logic in d_cosim changes ser8 exactly at the sclk edge. With routed clock-tree and output delays at the slow corner, ser8 can arrive after tx_mux21 captures it, while the transistor benches and the flow rows still pass.
     - Can block prbs_corners after the flow
     - The flow constrains ser8 with output delays from tx_mux21's setup and hold and the ck300 capture edge after sclk at each corner, with 1.0 ns of margin on each side (``flow/ser8_handoff.sdc``), so that both slack rows include the hand-off. The latency bench runs the logic with the routed sclk-to-ser8 delays of the slow, typical and fast corners.
     - The handoff bench prints out_max_ns and out_min_ns, which the rows handoff_setup and handoff_hold hold to the SDC's values, and the flow bench's setup and hold slack include the hand-off. The latency bench checks the captured bits at every corner.
   * - S2
     - The calibration was never simulated with the regulator that feeds it. The replica's load step pulls Vs down while vhalf lags, and one false decision ends the search outside the window.
     - Blocks bring-up
     - The zcal bench simulates tx_vreg with its decap beside the replica and comparator, and tx_seq turns the replica and divider on 8 word clocks before the first code step of each search, and holds each code for two word clocks, counting only the decision taken 1.5 word clocks after the step.
     - The zcal and dc benches run the calibration with tx_vreg and its 199 pF decap at each corner. At tt and code 11 the replica's turn-on pulls Vs from 199 to 125 mV, and Vs recovers in about 100 ns, longer than the 8 arming clocks. The search starts 14 legs from its end, so the early decisions are far from the threshold, and the deciding strobes are taken with Vs within 3 % of its final value. A faster load response of tx_vreg is still open.
   * - S3
     - A comparator offset of 1.5 mV at swing codes 3 and 0 moves the held PU code below 36, so STATUS[3] keeps high speed off at 100 mVppd and below.
     - Blocks the low swing codes
     - The unit leg is sized so that the calibrated codes lie within 36 to 60 at swing codes 0 and 31 as well.
     - The dc bench calibrates at swing codes 0, 11, 27 and 31 and prints code_window_margin, the distance in legs from the nearest held code to the window's edge, which the project's own row code_window holds at zero or more (9, 2 and 5 legs at tt, ss_hot and ff_cold in the CI run of 2026-12-20, with PU 58 at code 31 and ss_hot the nearest to the edge). The dc bench has no mismatch samples, so the window at codes 0 and 31 with mismatch is still open and stands on the pending list.

Review after the first lane
---------------------------

The plan was reviewed again after the first lane landed, against the built lane, its netlists and its measured run times, without simulating. The findings T1 to T5 concern the plan, L1 to L6 the first lane's netlists and waveforms, and H1 to H4 the high-speed settle that fixes L5. A row names the bench or testbench that covers it, and its figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A lane run of 12 ns settling and 106 ns of bits costs about 18 CPU minutes, two zcal calibrations a sample cost about 190 CPU minutes over 24 samples, and with compare, latency and faults CI would reach the 120-minute limit.
     - Blocks landing
     - Lane runs start at the DC point with high speed on and stop when the last bit is sliced. Both swing codes of a zcal sample run in one deck with a 1 ns step limit. No fault is aimed at a row with samples.
     - The README's table of CPU minutes per bench and corner, from the CI run.
   * - T2
     - A circuit slip had no model row to fail. cal_time is bounded by the logic, timing_margin is a stretch row, and a driver slip moves the model and the transistors together.
     - Blocks the fault requirement
     - The project row model_long_eye holds the model's long eye height at LONG_K to 30 mV.
     - The fault ``predrv_post_polarity`` (tx_predrv drives the post array from the bit instead of its inverse) fails model_long_eye. On a patched copy the model bench read a closed long eye at all three corners.
   * - T3
     - The zcal and dc benches stopped on a calibration error, and signoff counts a crash as no catch.
     - Fault cannot be caught
     - zcal and dc print STATUS and the held codes as figures and go on measuring. dc prints calibration_errors for a project row.
     - The fault ``leg_rppd_short`` (the rppd of main pull-up group 5 shorted) fails deemph_max. On a patched copy the dc bench read 4.08 dB at tt and 3.92 dB at ss_hot at k = 15 with the 7u leg switch. With the 10u switch the held codes at tt stay below 48, where the shorted group is off, and the fault shows at ss_hot (3.79 and 4.04 dB).
   * - T4
     - LONG_K had two sources, a parameter of tx_ctrl and the lane wrapper's own table.
     - Rows taken at a code the chip does not use
     - LONG_K is a localparam of tx_regs, set from the model's sweep at ss_hot, and no bench overrides it. Each lane bench reads k back from the leg codes.
     - The project row long_k_shortfall (at most 0.5 mV at ss_hot) and the lane benches' printed deemph_k. The sweep chose k = 13 at every corner.
   * - T5
     - A statistical eye at 1e-12 closes by 14 sigma of noise and covers patterns that one PRBS7 period never holds, so the comparison could fail for reasons not the model's.
     - Blocks model_agreement_long and model_agreement_short
     - Each lane bench takes the model's eye over its own PRBS7 bits and window, without noise or jitter.
     - model_error_pct of lane_long and lane_short. The model also takes the serialiser's delay of an edge after a run of equal bits and after a change of the bit one word earlier from a block simulation of tx_mux41. In the CI run of commit d2e1617 the former compare bench gave 3.4, 8.2 and 1.9 % on the worse channel at tt, ss_hot and ff_cold.
   * - L1
     - The long rows were taken at k = 15, a bench constant.
     - Rows at the wrong code
     - LONG_K from the model's sweep (T4).
     - As T4.
   * - L2
     - Every lane run calibrated on transistors first.
     - Cost, and codes not from the logic on the model
     - The lane benches run tx_ctrl against the model's replica and comparator at the corner in cocotb and load the held codes through ZOVR.
     - The lane benches print cal_status, pu_code and pd_code. The zcal bench keeps the whole transistor calibration with mismatch.
   * - L3
     - About 45 of a lane run's 180 ns passed before high speed came on.
     - Cost
     - The lane wrapper loads its registers at reset with HS_SETTLE at 1, and the run stops when the last bit is sliced.
     - The lane benches' CPU minutes in the README.
   * - L4
     - tx_vreg needed 2 to 3 us to start, longer than the default settle of 1.7 us.
     - Blocks bring-up
     - The regulator's servo output is preset at enable, for 200 to 400 ns, to its level with no trim.
     - The project row vreg_start: 321, 360 and 545 ns at tt, ss_hot and ff_cold against 1707 ns.
   * - L5
     - Vs fell from 399 to 285 mV within 10 ns of high speed coming on at ss_hot, so the eye was measured on a ramping supply.
     - Eye and energy rows measured off their supply
     - The high-speed settle step (H1 to H4), and lane runs from a DC point with the driver on at the data's mean load.
     - The project rows on Vs over the lane's comparison window.
   * - L6
     - tx_mux41's duty-cycle and phase-spacing error is 0.09 to 0.26 UI against 0.05.
     - Costs eye width
     - tx_clkbuf's chains are scaled to their loads, with the extracted wiring of tx_mux41, and the select and flop devices were resized. The block was drawn again with its flops between the select bands, no phase shields and no phase beside its complement. The project's goals of 0.05 UI and 10 ps are still missed after nine attempts, and ``signoff/pending`` lists them as tx_mux41_timing.
     - ``bench/tb_mux41.sp`` prints edge_pp and skew at each corner in the tx_mux41 sign-off. On the extracted block the worst edge_pp is 0.153, 0.297 and 0.118 UI at tt, ss_hot and ff_cold, and the complement skew 23 to 38 ps. The first floor plan lowered the long eye at ss_hot to 23.4 mV with 8 errors in 254 bits. The present one gives 52.8 mV with 0 errors there, and the lane rows are met at every corner with the extracted block.
   * - H1
     - A fixed 32-word-clock settle would put 213 ns of idle into every lane run.
     - Blocks CI
     - HS_SETTLE is a register (32 after reset, least 1), and lane benches set it to 1 and key their window on STATUS[4].
     - The logic bench's case ``hs_settle_reset_value``, and ``tb/tb_ctrl.sv``, which checks that STATUS[4] rises exactly HS_SETTLE word clocks after done with the idle word sent meanwhile.
   * - H2
     - Idle data held constant draws Vs/106 at k = 15 against PRBS7's Vs/139, a 24 % load step inside the window.
     - Vs row fails
     - The idle word is 0x3333, and the bench's DC state carries the data's mean load.
     - The lane benches' Vs rows. ``bench/tb_vreg_load.sp`` holds Vs at 386 to 409 mV under PRBS7 at code 27 over the corners.
   * - H3
     - The logic in reset held hs_en low at the DC point.
     - Defeats the fix
     - The bench holds hs_en from a bench level and checks the logic's hs_en and STATUS[4] at the window's start.
     - The lane benches fail when the logic's hs_en, STATUS[4] or regulator controls differ from the bench's levels.
   * - H4
     - The turn-on step was taken as Vs/200, half the real step.
     - Under-tested
     - The step bench takes no load to Vs/106 at code 31.
     - The project row vreg_step: back within 1 % after 101, 150 and 65 ns at tt, ss_hot and ff_cold against 213 ns.

Review after tx_mux41 was drawn
-------------------------------

The landed lane was read again after tx_mux41 was drawn, with tb_mux41 rerun at ss_hot on the extracted block and on the schematic. The findings M1 to M6 concern the built lane, and X1 to X5 the plan of its repair. The CI run named below is ``.ci/run`` on a clean clone of commit 4055bea with an empty HOME (2026-12-21), and its lane, model and tx_mux41 figures are from the schematic with tx_mux41 extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The lane benches kept their runs in the sign-off run's folder, keyed by a hash of the deck, and the compare bench read them, so one bench's run stood for another's figures.
     - Sign-off that can read the wrong run
     - The compare bench and the kept runs are gone. Each lane bench runs the block decks of its own comparison and prints model_error_pct, which the rows model_agreement_long and model_agreement_short hold to 20 %.
     - In the CI run each lane bench ran its block decks (8.2 to 8.7 CPU minutes) before its lane deck and printed model_error_pct: 3.3, 2.2 and 1.1 % on the long channel and 0.8, 0.8 and 0.9 % on the short one at tt, ss_hot and ff_cold. No bench reads a file that another bench wrote.
   * - M2
     - tx_clkbuf's 90 and 270 chains were 14 to 40 ps late at every corner, because they carried the larger flops and ck90 also carried tx_clkdiv.
     - Costs eye width at ss_hot
     - tx_clkdiv takes its own inverter on the 270 chain's middle node, the other chains carry a dummy of it, and the chains were balanced once on the drawing of the pulse select.
     - tb_mux41 prints each phase's rising and falling error at the tx_mux41 pins (phase_err_max_ps). On the extracted block of attempt 12 the worst is 2.5, 4.4 and 3.6 ps at tt, ss_hot and ff_cold (``signoff run signoff/tx_mux41.toml`` in the CI run).
   * - M3
     - Each window's clocked-inverter stack held the previous word on its inner nodes, so a select switched 20 to 45 ps later when its bit changed, and the complement select, fed one inverter later, was worse.
     - Costs 14 mV of the long eye at ss_hot, breaks model agreement
     - The select works on four 25 % pulses made once from the phases. Each window is a NAND2 with the pulse device at the output and the bit at the rail, and each flop has a second slave stage, so the true and complement bits settle together.
     - tb_mux41 with 0x0086 and 0x0F0F. A window's delay differs by at most 1.7 ps with the previous word's bit on the extracted block of attempt 12, and the model's runs deck fits a word-change term of 0.20 ps at ss_hot (lane_long in the CI run). edge_pp and skew are still missed on dm and dmb at ss_hot (0.070 UI, 15.1 ps) and listed as tx_mux41_timing.
   * - M4
     - model_agreement went back onto the pending list when the extracted block missed it at ss_hot.
     - A met row unguarded
     - The rows model_agreement_long and model_agreement_short are not on the pending list, so a miss fails CI. The model also holds the delay of a bit that differs from the bit one word earlier.
     - model_agreement_long and model_agreement_short, met at every corner in the CI run (figures under M1). With the pulse select the long eye at ss_hot went from 52.8 to 76.0 mV.
   * - M5
     - At slow devices and -40 C the PU code at swing code 31 sat at the window's top, and the window case with mismatch had never run there.
     - Lane that stays off at a legal corner
     - The window case ran at ss_cold and ff_cold. Two of eight ss_cold samples held no code at swing code 31 with the 7u leg switch. The switch is now 10u in every leg and replica, which narrows the code's spread over corners.
     - ``make window`` with WINDOW_CORNERS=ss_cold,ff_cold: every sample within 36 to 60 at swing codes 0 and 31, 3 legs to spare at ss_cold and 2 at ff_cold (the note on the code window with mismatch).
   * - M6
     - On a fresh clone the README's ``make lane`` failed, because it did not draw tx_mux41.
     - Main job fails on a fresh machine
     - Every make target that simulates depends on ``build``.
     - On a clean clone with an empty HOME, the README's setup followed by ``make test`` passed, and ``make lane`` built the logic, the ladders and the layout and reached the lane deck (2026-12-21). The whole lane run was not waited for.
   * - X1
     - With the block decks in the lane benches, the latency bench and the flow, the rows would take 562 CPU minutes or more and CI 91 to 96 minutes.
     - Blocks CI under 90
     - Each lane bench runs only the decks its comparison reads, the runs deck gives the window offsets too, and the lane deck runs with KLU, reaches high speed 8.3 ns sooner and has half the cells in the long ladder.
     - The README's table of CPU minutes per bench from the CI run: the command benches of the rows took 346 CPU minutes (lane_long 107, lane_short 99, zcal 77, dc 31, model 31), against about 470 before and the 520 that the plan allows before the latency bench and the flow, and the rows took 55 minutes on seven cores.
   * - X2
     - Six lane benches with several block decks each would oversubscribe seven slots and push lane_long past its time-out.
     - CI fails outright
     - Every bench runs one ngspice at a time, and the lane benches start first because the first rows of the limits name them. Each lane bench has a time-out of 60 minutes.
     - In the CI run lane_long at ff_cold took 41 minutes of wall time.
   * - X3
     - Shifting every code down for headroom at ss_cold would push ff_cold's bottom under 36.
     - Lane off at a locked corner
     - The wider leg switch lowers the ss_cold top by about 4 legs and the ff_cold bottom by about 0.5.
     - The window case at both ends, as M5.
   * - X4
     - A divider branch with stages of its own would delay ck300 and sclk past q's budget of ck180 plus or minus 0.5 UI, and nothing in CI ran tb_ser.
     - Bits lost at ss_hot
     - One inverter on the 270 chain's middle node, with dummies on the other chains.
     - tb_ser on the extracted block: 0 errors in 176 bits at each corner, ck300 28 ps sooner and sclk 32 ps later than on ck90 at ss_hot, q within -0.47 to 0.27 UI of ck180 over the corners (the note on divider timing). tb_ser is not part of CI.
   * - X5
     - Balancing tx_clkbuf before the select is chosen is undone by the select's new load.
     - Rework at every attempt
     - The select was chosen on the schematic (attempt 11), drawn, and tx_clkbuf was balanced once on the extracted block.
     - The note on tx_mux41 edge timing, phase errors before and after the balance.

Review of the flow, the hand-off and the latency cut
----------------------------------------------------

The logic's pipeline cut, the ser8 hand-off bench and its SDC, the latency bench, the energy split and the CI budget were read by a reader who had no part in them, without running a lane or the flow. Short Icarus, cocotb and OpenSTA runs of seconds checked the cases. The findings N1 to N8 are below, and S1 of the first reading is closed by the hand-off bench and the flow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The multicycle paths from wclk to the rising sclk edge and from rst_n to the falling sclk edge set ``-hold 1`` without ``-end``, which counts wclk periods, so the hold check of the word into ser8 and upper moved from the shared edge to -3.333 ns. On the routed design of one flow run the worst hold read 3.726 ns, where the real slack at the shared edge was 0.393 ns.
     - Sign-off hole for the one new race of the cut
     - Both hold lines carry ``-end``, so the check stays at the shared edge (rst_n at -1.667 ns).
     - flow_hold_slack of the flow bench in the CI run.
   * - N2
     - The SDC's reason for the reset release named the idle word, but the word at release is data_in.
     - Wrong reason, no failing path
     - The reason now rests on hs_en, which is low through reset and the settle.
     - None needed.
   * - N3
     - The d_cosim wrapper boots the registers with 5 or 7 private wclk edges while sclk is stopped, so word_toggle starts at 1 and tx_ser16 loads twice in the first word: the lane benches send half an idle word first. The chip starts both clocks together and is not affected.
     - Cosmetic in the benches
     - Not changed. An even boot count moves STATUS[4] in every lane bench. The lane window opens 21 ns after STATUS[4] and the marked word of the latency bench comes a word later, so neither measures that first word.
     - The latency bench checks the idle word's first bit and the bits around the mark at every corner.
   * - N4
     - The lone-bit check could not see bit order: a mark taken as d1, or a byte late, arrives 4 or 8 UI later and still passed under 20 ns.
     - A wrong capture could pass the latency row
     - The bench requires the marked bit's latency to equal the idle word's first bit's within 0.25 UI. 0x3333 is the same with its nibbles or bytes swapped.
     - ``tests/test_latency.py`` cases 4, 8 and -4 UI out of order fail. The latency bench at ss_hot (worktree run with 0.79 ns of logic delay) gave 4.162 ns against 4.181 ns for the idle word.
   * - N5
     - The latency bench's logic delays (0.40, 0.60 and 0.25 ns) were below the routed sclk-to-ser8 delays.
     - The capture was checked with too little delay
     - ``LOGIC_DELAY`` holds the flow bench's routed figures, 0.47, 0.74 and 0.28 ns at tt, ss_hot and ff_cold.
     - The latency bench in the CI run.
   * - N6
     - The latency bench (about 44 CPU minutes), the hand-off bench (9) and the flow (17 on one core) put the CI run at 81 to 95 minutes, against the 90 of the plan.
     - Can block landing
     - The lane windows are 3 ns shorter after the cut. The CI run's wall time is recorded in the note on the lane run time.
     - The CI run.
   * - N7
     - The logic note and the datasheet still described the word register, and the datasheet listed the latency bench and the hand-off as not built.
     - Stale documents
     - Both were updated.
     - None needed.
   * - N8
     - hs_en and idle rise on the same word-clock edge, so the driver sends the word selected before that edge, then the idle word, and about 10.7 ns of the load step that the idle word should soften is the user's data.
     - Low
     - Not changed. The turn-on step bench (row vreg_step) already takes the regulator from no load to Vs/106, the worst load of any pattern, and Vs recovers within the default HS_SETTLE at every corner.
     - vreg_step at every corner.

One case was not run: the hand-off bench drives ser8 with 50 ps edges, while the routed ser8 edges are about 0.18 ns (20 to 80 %) at the slow corner, which may lengthen tx_mux21's setup. The latency bench at ss_hot drives ser8 with the same 50 ps edges.

After this reading, the CI budget was brought down by changes that the note on bench phase breakpoints records: the bench phases' times are written in full, the dc bench runs its four calibrations at once, the model bench runs its two calibrations at once and its runs decks beside its other block decks (up to three ngspice processes), the runs deck is split in two decks that run at once (in the lane benches too, so a lane bench now runs two ngspice processes for a few minutes), and the flow runs on four threads. No separate reader has read these changes. The CI runs named in that note cover them.

Review of the plan beyond the specification
-------------------------------------------

The plan beyond the specification (tx_clkbuf and tx_drv drawn, a pre-driver whose groups switch only while enabled, standby and sleep, the lower data rates, the return loss and the impedance drift with held codes) was read against the landed lane at commit c65cb04 by a reader who had no part in it. P1 to P4 concern the power states, and the benches and cases named below cover them. P5 is covered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Phases stopped all low put every buffered phase high, so all four windows of tx_mux41 open at once and the output pairs fight (at least 1.5 mA against the standby and sleep budgets). Stopped all high, a stored 1 floats in the retiming flops.
     - Breaks standby and sleep
     - The phases stop between the rising edges of ck90 and ck180 (ck0_in and ck90_in high), and the power bench holds them there.
     - The power bench runs the phases for two periods and stops them with ck0_in and ck90_in high and ck180_in and ck270_in low, then reads standby and sleep current 20 ns later at 25 and 85 C (rows standby_25c, standby_85c, sleep_25c, sleep_85c). Every bench that feeds the phases starts them in a quadrature state (Q4).
   * - P2
     - A sleep exit needs 442 to 630 ns of the whole lane, 71 to 158 CPU minutes, past CI's limit at ff_cold.
     - Breaks CI
     - The exits run on a driver deck, the logic bench proves the order of the steps, and only the entry is a short transient of the lane deck.
     - The bench power_exit runs both exits on a driver deck (tx_vreg from off, both pre-drivers and drivers with tx_drv extracted, pads, the long channel and the bench receiver) for 8 to 10 CPU minutes a corner, the sleep exit with the default SETTLE of 1707 ns. The logic bench's cocotb cases ``standby_entry_and_exit`` and ``sleep_entry_and_exit`` and tb_ctrl's sleep and wake check prove the order of the steps.
   * - P3
     - A POWER write held through a failed bring-up parks the lane, and a later POWER = 0 raises hs_en on the default codes.
     - Breaks the error mode
     - POWER = 1 or 2 is taken only while STATUS[4] is set.
     - The logic bench's cocotb case ``failed_bring_up_never_wakes`` (rext open, PROFILE = 1, then POWER = 1 and POWER = 0: hs_en, STATUS[4] and park never rise), with ``power_write_in_bring_up`` for a write during a bring-up that succeeds. Both pass in the logic bench of the CI run of commit c9ec541.
   * - P4
     - PRBS7 itself moves Vs by -3.2 to +1.4 % at code 27, so Vs within 1 % from STATUS[4] on cannot pass.
     - A row that cannot pass
     - Vs within 1 % at STATUS[4] on the idle word, then within the lane's 5 % band on data.
     - The rows exit_standby_vs_idle, exit_sleep_vs_idle, exit_standby_vs_low, exit_standby_vs_high, exit_sleep_vs_low and exit_sleep_vs_high of power_exit, at the three corners.
   * - P5
     - Extracting every drawn block scales lane_long at ff_cold from 40.9 to 54 to 61 CPU minutes, past its bound.
     - Breaks CI
     - A drawn block enters the lane's configuration only after lane_long at ff_cold ran under 50 CPU minutes with it extracted, or with the cut that pays for it made. The cut made here: the lane simulates the extracted netlists with each group of parallel equal devices written as one device with a multiplier, and with every capacitor-only net (the rppd bodies) replaced by its exact star-mesh equivalent (``layout/merge_parallel.py``). The extraction gives every finger and every leg as a device of its own, 588 devices for one tx_drv side against 46 after the merge.
     - The admission runs in the note on the lane's admission of the drawn blocks, and lane_long at ff_cold in the CI run.

Findings on the landed project at this review
---------------------------------------------

The same reader read the landed project at commit c65cb04 (the sign-off configurations, ``.ci/run``, the pending list, tx_mux41, tx_clkbuf, tx_predrv, tx_drv, the notes, the datasheet and the README) and reran tb_mux41 on the extracted block. The findings Q1 to Q5 are below. The runs named in the last column are described in the notes that they name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The README's results named a CI run from before two changes of the lane, so a user read figures of an older lane. ``make lane`` also rewrote the committed eye plot and left a fresh clone modified.
     - Stale figures
     - The README and the datasheet take their figures from the last CI run, or name the run and say why it still stands. ``make lane`` and ``make lane-short`` write their plots under ``build/plots/``, and ``make doc-eyes`` and ``make layout-plot`` renew the committed ones.
     - The README and the datasheet, and ``make lane`` on a clean clone.
   * - Q2
     - tx_clkbuf's chains were balanced at the three locked corners on estimated wiring, and the phases were never measured at the crossed corners after the pulse select (5.9 ps at ss, -40 C, 1.14 V in a rerun).
     - Phase budget missed at a legal corner
     - tx_clkbuf is drawn, balanced on its extraction with the extracted tx_mux41 as its load, and its row (every phase within 5 ps) is recorded at the four crossed corners as well.
     - The row of ``signoff/tx_clkbuf.toml`` in CI, and its crossed-corner runs in the note on the tx_clkbuf layout (2.1 to 3.4 ps at the four crossings).
   * - Q3
     - The edges that window 0 opens on dm and dmb came about 20 ps early on the extracted tx_mux41 at ss_hot.
     - Margin
     - Traced by measurement: the schematic holds every edge goal, removing the phase-spine coupling changes nothing, and window 0's NAND output was the lightest of the four and coupled to the pulse that falls as its window opens. Attempts 13 to 15 shield the pulse rows, give the four window outputs equal loads and keep dm and dmb alike. Window 0 is no longer early.
     - The note on tx_mux41 edge timing (attempts 13 to 15). tx_mux41_timing stays listed with its best figures, because edge_pp on PRBS7, the skew at ss_hot and the energy still miss.
   * - Q4
     - tb_mux41 started all four phases low, the state in which every window opens at once, and its operating point failed at ss, -40 C, 1.14 V. Its skew paired crossings by their count from a start time and read 3768 ps where the nearest crossings were 17.9 ps apart.
     - Bench that cannot run at a legal corner
     - Every bench that feeds the phases starts them as they stand just before ck0 rises (ck180_in and ck270_in high): ``benchlib.phase_sources`` for the lane, latency, hand-off and block decks, tb_mux41, tb_clkbuf and tb_ser. tb_mux41 pairs each crossing with the nearest crossing of its complement.
     - ``tests/test_benchlib.py`` (phases in quadrature at the start, rising one UI apart), and the note on tx_mux41 edge timing.
   * - Q5
     - The mux41 bench judged edge placement and skew on two words only. On a PRBS7 stream at ss_hot dm's edges spread over 0.122 UI and the skew reached 21.8 ps, against 0.070 UI and 15.1 ps on the words.
     - Own goal understated
     - tb_mux41 runs a PRBS7 stream after its two words in the same transient and prints edge_pp, skew and energy on each, and tx_mux41_timing is judged on the worst.
     - ``tests/test_mux41_stream.py``, and tb_mux41 in the sign-off of ``signoff/tx_mux41.toml`` in CI.

Findings on the landed project with three drawn blocks
-------------------------------------------------------

The landed project at commit b0f5e96 was read again with the lane waveforms of a clean-clone CI run of that commit (U1 to U6), and the plan of the output stage that answers them was worked by hand against the rest of the plan and the landed netlists (V1 to V5). The runs named below are ``signoff sim`` runs of one bench at one corner on commits of the output-stage change, and the CI run of commit 3ece489 (``.ci/run`` on a clean clone with an empty HOME, 2026-12-22), in which tahven ended SIGNOFF OPEN on the common-mode row alone. In that run tx_mux41 failed its new stream row on a figure name, which commit af8a5fd mends (tx_mux41 SIGNOFF PASS on a clean clone of it). Figures of tx_drv are from its extracted drawing, and figures of tx_predrv from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The drawn tx_drv gave 8.56 to 9.17 dB of return loss against the project's 10 dB row, with 2.1 to 2.3 pF on each pad at 1.2 GHz, and removing every wiring capacitor would have given at most 10.8 dB.
     - Own row missed, release blocked
     - Every pull-down leg and the replica's pull-down legs take a 3.4u switch instead of 10u, with the same rppd (about 220 ohm against the pull-up switch's 120 at tt, both under a tenth of the leg). The drawing pulls the pull-down rows in, starts the pad buses on Metal3 and raises the post straps to Metal4, within 0.411 ohm a path.
     - The return_loss row: 10.67, 10.89 and 10.47 dB at tt, ss_hot and ff_cold (``signoff sim`` on commit e3f4329, the note on the return loss), and the same row in CI. The code window case with mismatch at ff_cold and ss, -40 C, 1.14 V (32 calibrations, the note on the code window with mismatch): the tightest code is 37, one leg inside the window.
   * - U2
     - Each pad fell in about 47 ps and rose in about 256 ps, and both pads dipped together at every transition: 58 to 60 mV of common mode at the transmitter pads. No bench measured it.
     - Emission of a display link, margin
     - The gated pre-driver gives every gate even rise and fall edges. Every bus takes its input AND a copy delayed by one inverter, so every bus rises late and falls on time, and the pull-down buses' front stages add a small skew. The bench drv_cm measures the common mode on the transmitter test load, and the lane benches print theirs.
     - drv_cm in the CI run of commit 883acd9: 8.3, 7.0 and 12.5 mV at tt, ss_hot and ff_cold against the 20 mV row (from 57.3, 52.2 and 60.4), after the third recorded attempt (the note on the pre-driver and output stage). drv_edge in the same run: the pad rises 1.19, 1.01 and 1.32 times slower than it falls, against 1.5. The lane's transmitter pads show 13.2 to 25.3 mV with the bench receiver. ``tests/test_common_mode.py`` tests the measurement with known answers.
   * - U3
     - Both lane benches' probed decks stopped under KLU at ss_hot, so the energy split was never measured there, and a clean-clone CI run ran out of time on lane_short.
     - CI fails on a loaded machine
     - Measured at every corner (the note on the solver of the lane decks): the probed decks run under Sparse, which finds every operating point, and the latency deck, which has no probes, under KLU, which finds its point at every corner on the redrawn tx_drv. Both fallbacks are removed, because no cause remains, and a deck that fails now fails its bench.
     - lane_long at ss_hot ran its probed deck to the end in 9.8 CPU minutes with the energy split (``signoff sim`` on commit 08f5f8d), and both lane benches at every corner in CI.
   * - U4
     - The lane drew 6.00 pJ/bit at tt in the long profile, 2.55 of it in the pre-drivers, whose data devices toggled in every group whatever its code.
     - Budgets missed
     - Each group is a NAND2 of its bus and its code bit into an inverter sized for its legs, so a group that is off costs no gate charge and loads the bus as when it is on. The narrower pull-down switch lowers the gate load too.
     - bench/tb_drv.sp: 1.45 pJ/bit for both pre-drivers in the long profile at tt against the goal of 1.4 after three recorded attempts, listed on the pending list (hand runs on the pre-driver of commit 883acd9). The lane's split by block is in the datasheet, from the CI run of commit 883acd9 (1.38 pJ/bit of the long profile's 4.67 at tt).
   * - U5
     - The lane deck's operating point failed under KLU with the extracted tx_drv, and every lane deck at tt and ff_cold ran twice.
     - CI time
     - Traced to the supply probes: the tt lane_long deck without its ``.probe`` line finds its operating point under KLU. The probed decks start under Sparse, so no deck runs twice.
     - The note on the solver of the lane decks.
   * - U6
     - tx_mux41's one bench ran 28 to 29 minutes of wall time a corner on a loaded machine against its 30-minute time-out.
     - CI fails on a loaded machine
     - The bench is split into the words (bench mux41, with the min_pulse row and its fault) and the PRBS7 stream (bench mux41_prbs), each with a 10 ps step limit, and no time-out is raised.
     - 3.5 and 3.8 CPU minutes at tt alone (the note on the tx_mux41 testbench traps). In the CI run of commit 883acd9 the two benches took 5.3 to 12.4 minutes of wall time a corner against 30, and the stream now has its own row (min_pulse_prbs), without which the sign-off did not run it.
   * - V1
     - The pull-up gates must lead the pull-down gates on their rise and lag on their fall, which a 5 ps budget over all 22 gates forbids.
     - Two budgets contradict
     - tb_drv prints the skew among the gates of one kind on one bus (gate_skew_kind_ps), and the offset is one named setting in tx_predrv, chosen on drv_cm.
     - bench/tb_drv.sp: 2.9, 4.7 and 4.7 ps at tt, ss_hot and ff_cold against 5, trimmed at the three corners at once (hand runs on the pre-driver of commit 883acd9). The offset sweeps of the three attempts are in the note on the pre-driver and output stage.
   * - V2
     - A pre-driver goal of 1.2 pJ/bit was under what the enabled leg gates alone take.
     - Goal out of reach by arithmetic
     - The goal is 1.4 pJ/bit for both pre-drivers, with about 0.84 pJ/bit of it in the enabled leg gates and their wiring at code 48.
     - bench/tb_drv.sp, as U4.
   * - V3
     - Halving the pull-down switch alone gives about 9.6 dB at ff_cold.
     - Row missed at ff_cold
     - The switch is a third of the width, and the drawing takes the wiring trials within 0.5 ohm.
     - As U1. Attempts 1 to 3 of the drawing gave 9.76, 9.87 and 10.47 dB at ff_cold.
   * - V4
     - The bench receiver terminates only the difference, so a common-mode row in the lane would judge the bench.
     - Row measures the bench
     - drv_cm loads each pad with 200 fF and 50 ohm to a common node decoupled to ground, and holds the row. The lane benches print tx_cm_pp_mv and tx_cm_hf_mv at the transmitter pads without a row.
     - drv_cm in CI, and ``tests/test_lane.py`` for the lane benches' reading of both pads.
   * - V5
     - A row on the rms above 450 MHz could be met while the dips stayed.
     - Row does not hold the finding
     - The row bounds the peak to peak over a PRBS7 period with the mean taken out, and the rms above 450 MHz is printed.
     - The row tx_cm_pp of ``signoff/tahven.toml``, as U2.

Review of the receiver slice plan
---------------------------------

The plan's receiver slice was worked by hand, against the rest of the plan, the specification and the landed transmitter, by a reader who had no part in it. W3 and W4 concern the receiver's first blocks and are covered by the benches of ``signoff/rx.toml``. W1, W2 and W5 concern the phase interpolator, the deserializer, the receiver's logic and the whole link, which are not built yet. Their fixes stand in the plan, and their rows are left for the link, as the pending list says. The figures named below are from the schematic (the receiver's blocks are not drawn), in the CI run of commit 749bc0e (``.ci/run`` on a clean clone with an empty HOME, 2026-12-23) unless a hand run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Training judged on the link run needs a 32-code sweep in transistors, about 341 CPU minutes, and six link runs beside the lane benches add at least 221 CPU minutes to CI.
     - Breaks CI
     - Training runs on the model and the parked code is loaded into the link. One link_long at tt enters CI only with a named cut, and the other link runs are make targets.
     - Not built yet: left for the link, with the pending items rx_ctrl and rx_link.
   * - W2
     - A deserializer on ck300 gives each sampler's output 417 ps before tx_mux21's 343 ps aperture at ss_hot, so 74 ps a UI remain and the training would measure the deserializer.
     - Training measures the deserializer
     - Retiming on interpolated phases, the deserializer clocked from an interpolated phase, a FIFO to the SoC and a capture margin at every code and corner.
     - Not built yet: left for the link, with the pending items rx_clkpi and rx_des84. The sampler's clock-to-output row (at most 1 UI at every corner) is the first part of that margin, and the bench rx_samp measures it.
   * - W3
     - The input common mode is Vs/2, 31 to 225 mV. A PMOS pair holds its drains low there, and an NMOS StrongARM can't start from such a level at 1.14 V and ss at -40 C.
     - Breaks the front end
     - rx_ctle has a PMOS pair and holds its output common mode at 0.30 V by feedback, in the middle of the samplers' 0.20 to 0.40 V window. rx_samp is a StrongARM with a PMOS pair, as tx_zcal_cmp's latch.
     - The rows of the benches rx_ctle and rx_samp. Loaded by the four samplers, rx_ctle gives 6.69 to 8.09 dB at 1.2 GHz in the long setting and an output common mode of 287 to 318 mV at input common modes 31 and 225 mV at the three corners. The samplers decide 5 mV in 188 to 291 ps at tt and ff_cold and in 361 to 441 ps at ss_hot, where one sample of 8 misses 417 ps and the row stands open. rx_front takes both channels through rx_term, rx_ctle and four rx_samp with 0 errors at the three corners. At ss, -40 C and 1.14 V rx_ctle and rx_front were run by hand with earlier samplers only (9.5 dB, 287 mV and 0 errors).
   * - W4
     - A 0.6 V reference puts zq and vhalf at 0.3 V, outside the comparator's range, and the replica's switch near 0.57 V, where the code leaves its window and the termination in use reads about 44 ohm. The receiver can't share the transmitter's rext.
     - Calibration wrong in use
     - rx_zcal_rep feeds the replica from a tap held near 0.2 V, and vhalf divides the replica's own top, so zq and vhalf sit near 0.1 V. The receiver has its own rext. The search is the transmitter's tx_zcal_fsm, unchanged, in a small sequencer.
     - The rows of the bench rx_zcal, with 8 mismatch samples at tt, ss_hot and ff_cold: the termination at 31 and 225 mV of common mode is 45.7 to 51.4 ohm, and the held codes are 43 to 56. The window case at ss, -40 C and 1.14 V (``make crossed``, 8 samples) holds codes 53 to 55 and 45.6 to 51.5 ohm.
   * - W5
     - 32 codes span 4 UI, so the sweep sees four passing spans and the PRBS7 checker passes every rotation. A 6-code span parks up to 0.125 UI off the true centre.
     - Words wrong, row unmeetable
     - A word aligner, an error flag when no span passes, a monotonic interpolator within 0.05 UI, and the training row in time against half a step plus the interpolator's error.
     - Not built yet: left for the link, with the pending items rx_clkpi, rx_ctrl and rx_link.
