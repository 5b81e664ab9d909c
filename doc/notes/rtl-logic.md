# Lane logic

The lane logic is synthesisable SystemVerilog in `rtl/`. It runs on the word clock (wclk, 150 MHz) except for the last stage of the serializer, which runs on sclk (300 MHz). Both clocks come from tx_clkdiv and are synchronous. Every flop has an asynchronous active-low reset (rst_n).

| Module | Function |
|---|---|
| tx_ctrl | Top, with the register port, the word source and the pins to the lane |
| tx_regs | Register file and restart detection |
| tx_seq | Bring-up sequencer, power states, comparator clock gate and replica code select |
| tx_zcal_fsm | Linear impedance search used by tx_seq for both searches |
| tx_deemph | Split of each calibrated code into main and post legs |
| tx_prbs7 | PRBS7 word generator and self-synchronizing checker |
| tx_ser16 | 16:8 stage from wclk to sclk |

## Registers

The register port is synchronous to wclk. A write takes effect on the rising edge of wclk where `we` is high, and `rdata` follows `addr` combinationally.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | PROFILE | [1:0] | 0 | 0 short (swing code 11, k 0), 1 long (swing code 27, k = the localparam of tx_regs for the rate in RATE), 2 custom (SWING and DEEMPH). A write of 3 is ignored |
| 1 | SWING | [4:0] | 11 | Regulator code for the custom profile |
| 2 | DEEMPH | [3:0] | 0 | De-emphasis code k for the custom profile |
| 3 | CTRL | [0] start | | Write 1 to restart bring-up. Reads 0 |
| 4 | TEST | [0] | 0 | 1 sends PRBS7 in place of data_in |
| 5 | SETTLE | [7:0] | 64 | Regulator settle in units of 4 word clocks. 0 gives one word clock |
| 6 | ZOVR | [0] enable, [6:1] PU, [12:7] PD | 0, 48, 48 | Override codes |
| 7 | STATUS | [0] done, [1] PU time-out, [2] PD time-out, [3] code outside 36 to 60, [4] high speed on, [5] parked | 0 | Read only |
| 8 | CODES | [5:0] PU, [11:6] PD | 48, 48 | Held calibrated codes, read only. ZOVR does not change them |
| 9 | ERRORS | [15:0] | 0 | PRBS7 checker errors on data_in, saturating. A write clears it |
| 10 | HS_SETTLE | [5:0] | 32 | High-speed settle in word clocks. A write of 0 stores 1 |
| 11 | POWER | [1:0] | 0 | 0 high speed, 1 standby, 2 sleep. A write of 1 or 2 is taken only while STATUS[4] is set. A write of 3 is ignored. A restart clears it |
| 12 | RATE | [1:0] | 0 | 0 2.4 Gb/s (LONG_K), 1 1.2 Gb/s (LONG_K_1G2), 2 0.6 Gb/s (LONG_K_0G6): the long profile's k. A write of 3 is ignored |

A write of PROFILE (0 to 2), a write of SWING while PROFILE is 2, and a write of 1 to CTRL restart bring-up and turn high speed off at once. A write of DEEMPH, TEST, ZOVR, SETTLE, HS_SETTLE, POWER or RATE never restarts. The driver codes are registered on wclk, so a new DEEMPH or RATE reaches the lane at the next word boundary. With ZOVR enabled, the override codes replace the held codes on the driver legs at the next word, and a bring-up skips both searches.

## Bring-up

After reset the sequencer is idle with the regulator off. A restart runs these steps.

| Step | Outputs | Length |
|---|---|---|
| Settle | vreg_en, bleed | SETTLE x 4 word clocks (256 after reset) |
| PU search | vreg_en, rep_en, cmp_en, cmp_clk, rpu = search code | 8 word clocks of replica settle, then one decision every two word clocks |
| PD search | as above with sel_pd, rpu = held PU code, rpd = search code | 8 word clocks of replica settle, then one decision every two word clocks |
| High-speed settle | vreg_en, hs_en, idle word 0x3333 in place of data, STATUS[0] | HS_SETTLE word clocks (32 after reset) |
| Ready | vreg_en, hs_en, data or PRBS7, STATUS[0] and STATUS[4] | until the next restart |

Each search starts at code 32. The code changes on the rising edge of wclk and stays for two word clocks. cmp_clk rises at every falling edge of wclk, and tx_seq passes only the second decision on each code to tx_zcal_fsm, so the comparator has 1.5 word clocks to settle after the code and half a word clock to resolve. With the decision taken half a word clock after the step, the comparator's two amplifier stages and vhalf still carried about half of the previous code's input, and the transistor calibration held both codes one or two steps past the crossing (see the note on the logic's calibration model). A high decision steps the PU code down and the PD code up. The search holds the first code whose decision differs from the one before. A code that reaches 0 or 63 stays there, and that search ends in its time-out after 48 decisions.

The idle word 1100 repeated loads the regulator as PRBS7 does, so Vs settles at the data's load before STATUS[4] is set. STATUS[0] rises when the high-speed settle starts, and STATUS[4] exactly HS_SETTLE word clocks later. A bench that starts from a DC point with the driver on sets HS_SETTLE to 1.

A time-out or a held code outside 36 to 60 ends bring-up with STATUS[0] and the matching error bit set, high speed off and both codes at 48. A failed PU search skips the PD search. In every outcome the replicas, the divider and the comparator clock are off at the end, and the regulator stays on.

Note that every successful search steps up from 32, because the window starts at 36. Calibration time is counted from the edge that enables the replica for the PU search to the edge that holds the PD code, or that ends bring-up in error. A search that ends after n decisions costs 8 + 2n + 1 word clocks, so a PU time-out ends bring-up after 105 and the longest successful case (both searches ending at 60) takes 2 x (8 + 58 + 1) = 134. The longest case overall is 172 word clocks (PU held at 60, PD time-out). The time-out was 64 decisions while a decision took one word clock. It is 48 now, so that this case stays within the 200 word clocks of the specification, and every search that ends within 36 to 60 still needs at most 29 decisions. With the comparator model of `tb/tb_ctrl.sv` a 50 ohm rext gives codes 49 and 49 in 90 word clocks.

## Power states

Standby and sleep park the lane with the held codes kept, so that it returns to high speed without a search. In both, tx_ctrl's park output holds every pull-up gate of both pre-drivers low and the pull-down legs of the held PD code on, so both pads sit at 0 V. The leg outputs keep the split of the codes in use, so the pull-down legs that park holds on always add up to the PD code.

| State | hs_en | park | vreg_en | bleed | Word on ser8 | STATUS | Length |
|---|---|---|---|---|---|---|---|
| Ready | 1 | 0 | 1 | 0 | data or PRBS7 | 0x11 | until POWER is 1 or 2 |
| Leave | 1 | 0 | 1 | 0 | last data word, then the idle word twice | 0x01 | 3 word clocks |
| Standby | 0 | 1 | 1 | 0 | idle word | 0x01, then 0x21 | until POWER = 0 |
| Sleep | 0 | 1 | 0 | 1 | idle word | 0x01, then 0x21 | until POWER = 0 |
| Wake | 0 | 1 | 1 | 1 | idle word | 0x01 | SETTLE x 4 word clocks (one for SETTLE = 0) |
| High-speed settle | 1 | 0 | 1 | 0 | idle word | 0x01 | HS_SETTLE word clocks |

Counting from the rising edge of wclk that takes the POWER write (edge W), the steps fall on these edges.

| Step | Edge |
|---|---|
| Entry: STATUS[4] clears | W + 1 |
| Entry: ser8 takes the last data word, then the idle word twice | W + 1, W + 2, W + 3 |
| Entry: hs_en drops and park rises (sleep also drops vreg_en and turns the bleed on) | W + 4 |
| Entry: STATUS[5] sets | W + 5 |
| Exit from standby: STATUS[5] clears, park drops, hs_en rises with the idle word | W + 1 |
| Exit from sleep: STATUS[5] clears, vreg_en rises with the bleed on | W + 1 |
| Exit from sleep: bleed and park drop, hs_en rises with the idle word | W + 1 + 4 x SETTLE |
| Either exit: STATUS[4] sets, data follows from the next edge | hs_en edge + HS_SETTLE |

A write of POWER = 1 or 2 is dropped in every state except ready, and POWER then reads 0. A bring-up that failed therefore never reaches high speed through a wake, and a request made during a bring-up is not held until it ends. A write of PROFILE, of SWING in the custom profile or of CTRL start from a parked state clears POWER, drops park and runs the whole bring-up with new searches.

hs_en and park go straight to the pre-drivers, while the data passes through tx_ser84 and tx_mux41 and reaches the pads one latency after ser8 (4.1 to 4.4 ns at 2.4 Gb/s, the latency bench's figures in the datasheet). The last data word and the first idle word therefore reach the pads whole, and park cuts the second idle word after about 2.3 ns at 2.4 Gb/s. The latency is under one word clock at every rate, so one whole idle word always reaches the pads. The power bench's entry transient shows this at the pads. The idle word stays on ser8 while the lane is parked, so the pipeline already holds it when hs_en rises on a wake.

RATE changes only the long profile's de-emphasis code. You change the rate while the lane is parked: stop the phases after STATUS[5] is set, restart them at the new rate, then write RATE and POWER = 0. The logic keeps its state while wclk is stopped.

## De-emphasis split

For each of PU and PD, post = round(k x N / 45) with halves rounded up, computed as floor((2kN + 45) / 90), and main = N - post. The split keeps N legs in use, so the impedance holds at every k.

## PRBS7 and serializer

The generator is a Fibonacci register with new bit = s[6] xor s[5] (x^7 + x^6 + 1), seeded with 0x7F. The bit shifted in is the bit sent, and bit i of word w is stream bit 16w + i. The generator restarts from the seed while TEST is 0, so the first word after TEST is written is word 0. The first 32 stream bits are:

    00000010 00001100 00101000 11110010

The first four words are 0x3040, 0x4F14, 0x5734 and 0x70BE. The checker predicts each bit of data_in from the seven bits before it. A single wrong bit counts three errors, and a stream of zeros passes.

tx_ser16 takes the word into ser8 and a holding register on the sclk edge that coincides with the rising edge of wclk. It sends bits 7..0 on ser8 in the sclk cycle that starts there and bits 15..8 in the next one, so ser8 changes on every rising edge of sclk. No register holds the word before it. The idle, test and data_in select feeds tx_ser16 directly, so data_in is taken at the same wclk edge as the chip's own word-clock logic would take it.

tx_ser16 finds the shared edge from word_toggle, which flips on every wclk edge. The toggle is sampled on the falling sclk edge and that sample again on the rising edge, and the two agree only at the rising sclk edge that coincides with a wclk edge. No sclk flop samples a wclk signal at an edge that wclk shares, except the word itself, which the flow times as a two-sclk-period path because it is taken only there. Until commit 5c2d0c9 the logic registered the word on wclk and tx_ser16 took it half a word clock later, which cost 3.33 ns of latency (the latency bench note).

## Testbenches

`tb/run_benches.sh` compiles and runs every Icarus testbench and prints `failures` and `unknown_outputs`. Each testbench ends with `N passed, N failed`.

| Testbench | Covers | Result (Icarus 13) |
|---|---|---|
| tb_deemph | Every (N_pu, N_pd) pair in 36 to 60 at k 0 to 15 against real rounding, and at least 9 dB ideal at k = 15 for N in 36 to 60 | 10025 passed, 0 failed. Worst 9.085 dB at N = 37 |
| tb_zcal_fsm | Threshold searches for PU and PD, step direction, stuck high and stuck low, rail hold | 108 passed, 0 failed |
| tb_prbs7 | First 64 bits, period of 127 bits, checker clean, one flipped bit and clear | 68 passed, 0 failed |
| tb_ctrl | SETTLE and HS_SETTLE reset values, 256-word-clock settle, rext of 50, 60, 5, 499 and 5000 ohm, stuck comparators, calibration time, STATUS[4] after HS_SETTLE word clocks of idle word, TEST and PROFILE 3 with high speed on, DEEMPH at the word boundary, profile restart, ZOVR, ser8 taking data_in at the wclk edge with its high byte one sclk period later, sleep with park and the regulator off, and a wake with 8 word clocks of settle and 32 of idle word | 67 passed, 0 failed |
| tb_ctrl_reset | No unknown output of tx_ctrl (park included) in reset before any clock edge, in reset at every address, and for 32 sclk cycles after | 49 passed, 0 failed, unknown_outputs = 0 |

The reset testbench was checked against a copy of the logic with the reset of the serializer's upper byte removed, which it reports as 8 unknown bits.

tb_ctrl's comparator is a plain resistance comparison. The self-checking bench that closes the loops around the model's replica and comparator is the cocotb bench `tb/test_ctrl.py`, described in the note on the logic's calibration against the model. The sign-off bench `logic` (`bench/logic.py`) runs that bench and every testbench above, and prints the sum of their failed checks as `failures`.
