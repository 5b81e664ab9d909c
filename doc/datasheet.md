# Tahven transmitter lane

## The lane

Tahven is one SLVS-style voltage-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It sends 2.4 Gb/s NRZ from a 16-bit word at 150 MHz, bit 0 first. Each side drives its pad through NMOS-over-NMOS legs, and the lane calibrates their impedance against an external 50 ohm resistor at the swing in use. De-emphasis moves legs from the main array to the post-cursor array without changing their number, so the calibrated impedance holds at every de-emphasis code. Two register-selected profiles serve a 3 cm board pair with 3 dB loss at 1.2 GHz (short) and a connector and flex with 14 dB (long), and a third lets you set swing and de-emphasis yourself.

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

The logic takes each word from data_in at a wclk edge straight into its 16:8 stage and hands it to tx_ser84 as one byte per sclk cycle (ser8). The four 2:1 latch multiplexers of tx_ser84 make four 600 Mb/s streams, and tx_mux41 selects them into a main and a post stream at 2.4 Gb/s on the four 600 MHz phases. Each side's pre-driver drives the gates of its driver legs, which run from the regulated supply Vs. Vs is 12.5 mV x (code + 5), from 62.5 mV at swing code 0 to 450 mV at code 31. The replica and the comparator work only during calibration and are off while data runs.

## Pins

The lane is three analog subcircuits and one logic block. tx_lane (`spice/tx_lane.sp`) holds the clock buffers, the divider, the serialiser, both pre-drivers and drivers and the regulator. tx_zcal_rep and tx_zcal_cmp are the calibration replica and comparator, which sit beside tx_lane on Vs. tx_ctrl (`rtl/tx_ctrl.sv`) is the logic.

### Pins of the lane

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | every block | supply | 1.2 V supply (plus or minus 5 %) and ground |
| vref | tx_lane | input | 0.6 V reference for the regulator's DAC string, as a bandgap supplies it |
| ck0_in, ck90_in, ck180_in, ck270_in | tx_lane | input | Four 600 MHz phases, 90 degrees apart. Window k of each period starts at the rising edge of phase k and lasts one UI (416.7 ps). The pins are unequal loads. ck90_in and ck270_in each drive a 5.3u/8.5u inverter in tx_clkbuf, about 2.7 times the gate of the 1.72u/3.44u inverter on ck0_in and on ck180_in. The lane figures are taken with each phase driven from 50 ohm with 50 ps edges. A phase driver of higher output impedance, such as one sg13g2_buf_4 per phase, delays ck90 and ck270 against ck0 and ck180 and lowers the long eye at ss_hot |
| rst | tx_lane | input | Divider reset, active high. While it is high, tx_clkdiv holds its flops low |
| wclk | tx_lane to tx_ctrl | output | 150 MHz word clock from tx_clkdiv. data_in and the register bus are synchronous to its rising edge |
| sclk | tx_lane to tx_ctrl | output | 300 MHz clock of the logic's last serialiser stage |
| rst_n | tx_ctrl | input | Logic reset, active low and asynchronous |
| data_in[15:0] | tx_ctrl | input | Data word, taken on the rising edge of wclk. Bit 0 is sent first |
| addr[3:0], wdata[15:0], we | tx_ctrl | input | Register address, write data and write enable |
| rdata[15:0] | tx_ctrl | output | Read data of the register at addr |
| outp, outn | tx_lane | output | Driver outputs to the transmitter pads (200 fF each with ESD) |
| zq | tx_zcal_rep | inout | Calibration pad for the external 50 ohm 1 % resistor to ground (rext) |

### Connections inside the lane

| tx_ctrl port | Width | Connects to | Function |
|---|---|---|---|
| ser8 | 8 | tx_lane s0 to s7 | Bits 7 to 0 of the word in one sclk cycle and bits 15 to 8 in the next, changing on the rising edge of sclk |
| mup, pup | 6, 5 | tx_lane mup0 to mup5, pup0 to pup4 | Main and post leg counts of the pull-up, registered at each word boundary (48 and 0 after reset) |
| mdn, pdn | 6, 5 | tx_lane mdn0 to mdn5, pdn0 to pdn4 | Main and post leg counts of the pull-down (48 and 0 after reset) |
| hs_en | 1 | tx_lane hs_en | Enables both pre-drivers |
| park | 1 | tx_lane park | Holds every pull-up gate low and the held PD code's pull-down legs on while hs_en is low, so both pads sit at 0 V in standby and sleep |
| vs_code | 5 | tx_lane c0 to c4 | Regulator code (11 after reset) |
| vreg_en | 1 | tx_lane vreg_en | Turns the regulator on |
| bleed | 1 | tx_lane bleed | Turns on the bleed on Vs, so that Vs can fall after a lower code |
| rpu, rpd | 6, 6 | tx_zcal_rep rpu0 to rpu5, rpd0 to rpd5 | Replica pull-up and pull-down codes |
| sel_pd | 1 | tx_zcal_rep sel_pd | Selects the pull-down search node |
| rep_en | 1 | tx_zcal_rep en | Turns the replica and its Vs/2 divider on |
| cmp_en | 1 | tx_zcal_cmp en | Turns the comparator on |
| cmp_clk | 1 | tx_zcal_cmp clk | Comparator strobe, the inverted wclk gated on during the searches |
| cmp_out | 1 | tx_zcal_cmp out | Comparator decision, an input of tx_ctrl |

tx_lane's vs pin feeds tx_zcal_rep's vs. The replica's calibration node (vcal) goes to the comparator's inp and its Vs/2 divider (vhalf) to inn.

## Registers

The register bus is synchronous to wclk. A write takes effect on the rising edge of wclk where `we` is high, and `rdata` follows `addr` without a clock. Unused addresses and unused bits read 0.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | PROFILE | [1:0] | 0 | read, write | 0 short, 1 long, 2 custom. A write of 3 is ignored. A write of 0, 1 or 2 restarts bring-up, even with the same value |
| 1 | SWING | [4:0] | 11 | read, write | Swing code of the custom profile. A write while PROFILE is 2 restarts bring-up |
| 2 | DEEMPH | [3:0] | 0 | read, write | De-emphasis code k of the custom profile. In that profile a write reaches the legs at the next word boundary, and it never restarts bring-up |
| 3 | CTRL | [0] start | | write | A write with bit 0 set restarts bring-up. Reads 0 |
| 4 | TEST | [0] | 0 | read, write | 1 sends PRBS7 in place of data_in, without a restart |
| 5 | SETTLE | [7:0] | 64 | read, write | Regulator settle in units of 4 word clocks (256 word clocks after reset). 0 gives one word clock |
| 6 | ZOVR | [0] enable, [6:1] PU, [12:7] PD | 0, 48, 48 | read, write | Override codes. While enable is set, the legs use these codes from the next word, and a bring-up skips both searches |
| 7 | STATUS | [5:0] | 0 | read | Bring-up and power state, in the table below |
| 8 | CODES | [5:0] PU, [11:6] PD | 48, 48 | read | Codes held by the last calibration. ZOVR does not change them |
| 9 | ERRORS | [15:0] | 0 | read, write clears | Errors of the PRBS7 checker on data_in, saturating at 0xFFFF. Any write clears it |
| 10 | HS_SETTLE | [5:0] | 32 | read, write | High-speed settle in word clocks. A write of 0 stores 1. The source names this address ADDR_HS |
| 11 | POWER | [1:0] | 0 | read, write | 0 high speed, 1 standby, 2 sleep (Power states). A write of 1 or 2 is taken only while STATUS[4] is set and is ignored otherwise. A write of 3 is ignored. A restart clears it |
| 12 | RATE | [1:0] | 0 | read, write | 0 2.4 Gb/s, 1 1.2 Gb/s, 2 0.6 Gb/s. Selects the long profile's de-emphasis code for the phase rate in use (Data rates), from the next word boundary and without a search. A write of 3 is ignored |

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | done | Both searches ended, or bring-up skipped them with ZOVR, or bring-up failed |
| 1 | PU time-out | The pull-up search ended after 48 decisions without a change of decision |
| 2 | PD time-out | The pull-down search ended the same way |
| 3 | window | A held code lies outside 36 to 60 |
| 4 | ready | HS_SETTLE word clocks have passed since done, and data now reaches the pads |
| 5 | parked | The lane has reached standby or sleep, with both pads held at 0 V |

A good bring-up reads 17 (done and ready). A failed one reads 3, 5 or 9. Note that the driver is enabled when done rises, while the idle word is sent, and STATUS[4] follows HS_SETTLE word clocks later.

The checker in tx_prbs7 runs on data_in at all times. It predicts each bit from the seven before it, so it locks by itself, and a single wrong bit counts three errors. A stream of zeros also passes it, so you must check that data is arriving before you trust a count of 0. The generator restarts from its seed (0x7F) while TEST is 0, and its first four words after TEST is set are 0x3040, 0x4F14, 0x5734 and 0x70BE.

## Bring-up and calibration

After a reset on rst_n the sequencer is idle with the regulator off, and it stays there until you write PROFILE, SWING in the custom profile, or CTRL with bit 0 set. Each of those writes is a restart. A restart turns high speed off at once, clears STATUS, sets both held codes to 48 and runs the steps below.

| Step | What the lane does | Length |
|---|---|---|
| Regulator settle | Regulator on at the profile's swing code, bleed on | SETTLE x 4 word clocks (256 after reset) |
| PU search | Replica pull-up drives zq against rext, and zq is compared with Vs/2 | 8 word clocks of arming, then 2 word clocks per decision |
| PD search | A second replica pull-up at the held PU code drives the replica pull-down, and their junction is compared with Vs/2 | 8 word clocks of arming, then 2 word clocks per decision |
| High-speed settle | Replica and comparator off, driver on, idle word 0x3333 sent in place of data, STATUS[0] set | HS_SETTLE word clocks (32 after reset) |
| Ready | data_in, or PRBS7 with TEST set, reaches the pads, STATUS[4] set | Until the next restart |

Each search starts at code 32, changes the code on a rising edge of wclk and holds it for two word clocks. During the searches the comparator is strobed on every falling edge of wclk, and only the strobe 1.5 word clocks after the code step counts, because the comparator and vhalf still carry part of the previous code's input half a word clock after the step. A high decision steps the PU code down and the PD code up. The search holds the first code whose decision differs from the one before. A code that reaches 0 or 63 stays there, and that search ends in its time-out after 48 decisions.

The idle word 0x3333 (1100 repeated) loads the regulator as PRBS7 does, so Vs settles at the data's load before STATUS[4] is set. The defaults of SETTLE and HS_SETTLE cover the regulator's start (545 ns at most over the three corners, against 1707 ns) and its recovery from the driver's turn-on (150 ns at most, against 213 ns). During the settle step the bleed brings Vs down after a lower code. From code 27 to code 11 it leaves Vs within 1 % at the end of the default settle (the regulator rows under Electrical characteristics).

A PU time-out, a PD time-out or a held code outside 36 to 60 ends bring-up with STATUS[0] and the matching error bit set, high speed off and both codes at 48. A failed PU search skips the PD search. In every outcome the replica, the divider and the comparator clock are off at the end, and the regulator stays on. You recover with a restart, or by writing ZOVR with known codes and then restarting.

With ZOVR enabled, a restart goes from the regulator settle straight to the high-speed settle, and the legs use the override codes. This is how the lane benches start from known codes. CODES still reads the last calibration's codes.

### Calibration time

Calibration time runs from the edge that enables the replica for the PU search to the edge that holds the PD code, or that ends bring-up in error. A search that ends after n decisions costs 8 + 2n + 1 word clocks. The logic bounds the cases as follows.

| Case | Word clocks |
|---|---|
| PU time-out (bring-up ends) | 105 |
| Longest successful calibration (both codes held at 60) | 134 |
| Longest case (PU held at 60, PD time-out) | 172 |
| Limit of the specification | 200 |

The logic against the model took 74, 96 and 56 word clocks at tt, ss_hot and ff_cold, the worse of swing codes 11 and 27 (model bench, CI run of commit 46079e2). A word clock is 6.67 ns. From a PROFILE write to high speed the logic bench measures 368 word clocks in the long profile and 362 in the short one with the default SETTLE and HS_SETTLE (256 word clocks of settle, the calibration, and 32 of high-speed settle), from the logic bench against the model with the tt parameter set (worktree run of 2026-12-21).

## Power states

Besides off (after reset) and high speed, the lane has two parked states that keep the calibrated codes, so that it returns to high speed without a new search. In both, the pre-drivers hold every pull-up gate low and the pull-down legs of the held PD code on, so both pads sit at 0 V through the calibrated pull-down and no current flows through the termination or from Vs. The receiver sees both lines low (common mode 0 V instead of Vs/2) until the lane transmits again.

| State | Regulator | Pads | Phases | Back to high speed after a write of POWER = 0 |
|---|---|---|---|---|
| Standby (POWER = 1) | on at the profile's code | both at 0 V | may be stopped | HS_SETTLE word clocks |
| Sleep (POWER = 2) | off, bleed on | both at 0 V | may be stopped | SETTLE x 4 + HS_SETTLE word clocks |

A write of POWER = 1 or 2 is taken only in high speed (STATUS[4] set). In every other state, a bring-up or a failed bring-up included, it is ignored and POWER reads 0, so a lane whose calibration failed never reaches high speed through a wake. Counted from the rising edge of wclk that takes the write (edge W), the lane steps as follows.

| Step | Edge |
|---|---|
| STATUS[4] clears | W + 1 |
| ser8 takes the last data word, then the idle word 0x3333 twice | W + 1, W + 2, W + 3 |
| hs_en drops and park rises. Sleep also turns the regulator off and the bleed on | W + 4 |
| STATUS[5] sets (STATUS reads 0x21) | W + 5 |
| After POWER = 0 from standby: STATUS[5] clears, park drops and hs_en rises with the idle word | W + 1 |
| After POWER = 0 from sleep: STATUS[5] clears and the regulator turns on with the bleed | W + 1 |
| From sleep: the bleed and park drop and hs_en rises with the idle word | W + 1 + 4 x SETTLE |
| STATUS[4] sets, and data follows from the next word | hs_en edge + HS_SETTLE |

The data reach the pads about 4.2 ns after ser8 at 2.4 Gb/s, while hs_en and park act at once. The pads therefore carry the last data word and one whole idle word, and park cuts the second idle word. A restart (PROFILE, SWING in the custom profile, CTRL start) from a parked state clears POWER and runs the whole bring-up with new searches.

### Power state figures

Every figure below comes from the CI run of commit c9ec541, with tx_mux41, tx_clkbuf and tx_drv extracted and every other block as its schematic, at the corner's own held codes in the long profile (swing code 27, LONG_K). The currents are read with the phases stopped as the rules below require, 20 ns after they stop. The entry is the whole lane from its high-speed state through the long channel, and the exits run on a driver deck (tx_vreg from off, both pre-drivers and drivers, pads, the long channel and the bench receiver) with the default SETTLE of 64 and HS_SETTLE of 32.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit (project rows) | Bench |
|---|---|---|---|---|---|
| Supply current in standby, 25 and 85 C | 214 and 207 uA | 245 and 238 uA | 285 and 280 uA | at most 400 uA | power |
| Supply current in sleep, 25 and 85 C | 0.13 and 0.21 uA | 0.19 and 0.73 uA | 0.62 and 3.79 uA | at most 10 uA at 25 C, 100 uA at 85 C | power |
| Pads in standby and sleep, worst level and difference | 0.001 mV, under 1 nV | 0.013 mV, under 1 nV | 0.061 mV, under 1 nV | within 5 mV, difference within 2 mV | power |
| Entry: bit errors up to the cut | 0 of 71 | 0 of 71 | 0 of 71 | 0 | power |
| Entry: both pads below 5 mV after the park edge | 8.58 ns | 8.33 ns | 8.26 ns | at most 20 ns | power |
| Entry: largest pulse at the receiver after the cut | 4.2 mV | 4.3 mV | 4.3 mV | at most 20 mV | power |
| Standby exit: Vs at STATUS[4] against its code | -0.45 % | -0.25 % | -0.33 % | within 1 % | power_exit |
| Sleep exit: Vs at STATUS[4] against its code | -0.47 % | -0.30 % | -0.38 % | within 1 % | power_exit |
| Either exit: Vs on the data that follow | -3.38 to +2.07 % | -2.98 to +2.01 % | -2.97 to +1.85 % | within 5 % | power_exit |
| Either exit: bit errors in the first PRBS7 bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 | power_exit |
| Standby exit: back to high speed (HS_SETTLE = 32) | 213 ns | 213 ns | 213 ns | printed | power_exit |
| Sleep exit: back to high speed (SETTLE = 64, HS_SETTLE = 32) | 1920 ns | 1920 ns | 1920 ns | printed | power_exit |
| Sleep exit: regulator start within 1 % | 356 ns | 266 ns | 195 ns | printed | power_exit |

Standby current is almost all the regulator's quiescent current, and vref draws another 1.2 to 1.4 uA. The entry's bits are three data words, the idle word and the first 7 bits of the second idle word, which park cuts. The pulse is the largest rise of the receiver's differential voltage above the level to which the last bit's tail had decayed. The tail itself, which is the long channel's response to the last bit, still reads 38 to 47 mV just after the cut. Vs rises to 459 to 479 mV after the entry, because the drivers' load goes away at once. The times back to high speed scale with SETTLE and HS_SETTLE, and you can shorten SETTLE for a sleep exit as long as it covers the regulator's start.

### Stopping and restarting the phases

The logic runs on wclk, which tx_clkdiv makes from the phases, so it stops while you stop them. Follow these rules.

- Stop the phases only after STATUS[5] is set, and restart them before you write POWER = 0.
- Stop them as they stand between the rising edges of ck90 and ck180: ck0_in and ck90_in high, ck180_in and ck270_in low. Every complement in tx_clkbuf is made from the opposite phase, so phases stopped all low or all high open all four windows of tx_mux41 at once, set its outputs against their cross-coupled pairs and leave a stored 1 floating in the retiming flops. In the stated state only window 1 is open and every storage node holds its level.
- tx_clkdiv keeps its state while the phases are stopped, so do not pulse rst.
- To change the rate, park the lane, stop the phases, restart them at the new rate, write RATE, then write POWER = 0.

## Data rates

You can run the four phases at 600, 300 or 150 MHz for 2.4, 1.2 or 0.6 Gb/s. Every timing of the lane comes from the phases, so nothing in the analog blocks changes with the rate. RATE selects the long profile's de-emphasis code, and the short profile keeps k = 0. Every count in word clocks (SETTLE, HS_SETTLE, two word clocks a search decision) stays the same and lasts two or four times longer. Change the rate in a parked state (Stopping and restarting the phases).

| RATE | Bit rate | Phases | Word clock | Long profile's k | Model eye, long channel at 1e-12, ss_hot / tt / ff_cold | Timing margin at 1e-12, ss_hot | Lane at ss_hot: eye, errors | Energy per bit, lane at ss_hot | Latency, lane at ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.4 Gb/s | 600 MHz | 150 MHz | LONG_K = 13 | 59.6 / 64.2 / 65.9 mV | 0.658 UI | 69.0 mV, 0 of 254 | 4.29 pJ | 4.36 ns |
| 1 | 1.2 Gb/s | 300 MHz | 75 MHz | LONG_K_1G2 = 8 | 117.5 / 119.6 / 120.7 mV | 0.815 UI | 128.1 mV, 0 of 254 | 5.51 pJ | 8.12 ns |
| 2 | 0.6 Gb/s | 150 MHz | 37.5 MHz | LONG_K_0G6 = 7 | 181.4 / 183.0 / 183.2 mV | 0.935 UI | 186.3 mV, 0 of 254 | 8.00 pJ | 15.62 ns |

Each rate's code is the best of the model's sweep of k from 0 to 15 at ss_hot, and it is also the best at tt and ff_cold. The model figures are from the model bench in the CI run of commit c9ec541, with the blocks' parameters from block simulations and the drawn blocks extracted. The lane figures at 1.2 and 0.6 Gb/s are from `make lane-1g2` and `make lane-0g6` (the transistor lane with tx_mux41, tx_clkbuf and tx_drv extracted, 254 bits, run once on commit 65f8011), and those at 2.4 Gb/s from lane_long and the latency bench in the CI run of commit 883acd9. The lane at the slower rates writes the custom profile at swing code 27 with DEEMPH at the rate's code, which drives the same legs as RATE and the long profile.

The energy per bit grows as the rate falls, because the driver's current through the termination and the regulator's own current flow for a longer bit. The latency nearly doubles with each halving of the rate, because it is almost all clocked stages. At 0.6 Gb/s it stays within the 20 ns limit but exceeds the 10 ns target. At 0.6 Gb/s the highest Vs reaches 420.3 mV against the lane's 420 mV band, after seven alternating bits that last 11.7 ns lower the driver's load (Open items).

## Profiles

| PROFILE | Swing code | Vs | De-emphasis code k | Board |
|---|---|---|---|---|
| 0, short | 11 | 200 mV | 0 | 3 cm board pair, 3 dB at 1.2 GHz |
| 1, long | 27 | 400 mV | LONG_K = 13 | Board, connector and flex, 14 dB at 1.2 GHz |
| 2, custom | SWING | 12.5 mV x (SWING + 5) | DEEMPH | Your own channel |

The calibration runs at the swing code of the profile, so the held codes belong to that swing. For de-emphasis code k, each of the pull-up and the pull-down gives round(k x N / 45) of its N calibrated legs to the post array, with halves rounded up, and keeps the rest in the main array. k = 15 gives 9.5 dB where 3 divides N, and at least 9.08 dB for every N from 36 to 60.

LONG_K is a localparam of tx_regs, the same at every corner. It is the code with the largest eye height in the model's sweep of k from 0 to 15 on the long channel at swing code 27 and ss_hot. In the CI run of commit 46079e2, with the three drawn blocks extracted, it was also the best code at tt and ff_cold, and at ss_hot it led k = 14 by 0.4 mV (61.5 against 61.1 mV, model at 1e-12). k = 13 gives about 7.6 dB of de-emphasis. k = 15 gives about 9.4 dB and over-equalises the 14 dB channel. With only tx_mux41 drawn, the transistor lane at ss_hot ranked the codes the same way, with 76.0, 72.9 and 67.7 mV at k = 13, 14 and 15 (k = 13 from the CI run of commit efdd4e2, k = 14 and 15 from `signoff sim` of lane_long with LONG_K changed in a scratch copy, 2026-12-21, lane). With the three drawn blocks, k = 13 gives 73.2 mV (CI run of commit 46079e2), and k = 14 and 15 were not run again. The sweep and those runs are recorded in the [note on LONG_K](notes/model-long-k.md), which also says when you must redo the sweep.

In the custom profile you can set any swing code from 0 to 31 and any k from 0 to 15. The calibration window of 36 to 60 is verified at swing codes 0, 11, 27 and 31 at the three corners (dc bench, no mismatch), and with 8 mismatch samples at codes 11 and 27 (zcal bench). De-emphasis is verified at codes 11 and 27. Codes 0 and 31 with mismatch, and slow devices at -40 C, are run outside CI and recorded in the [note on the code window with mismatch](notes/code-window-mismatch.md).

## Electrical characteristics

### Runs and conditions

Every figure below comes from the CI run of commit 883acd9 (`.ci/run` on a clean clone, 2026-12-22, with an empty HOME) unless its table names another run. In that run every configuration ended SIGNOFF PASS. Each CI run writes the whole table with every sample to `build/signoff/tahven/spec/table.md`. The Source column names the bench and what it simulated.

| Source | What was simulated |
|---|---|
| lane | The whole lane: tx_mux41, tx_clkbuf and tx_drv extracted (capacitance only, parallel equal devices merged), every other block as its schematic, the logic in co-simulation, the channel and the receiver |
| blocks | The blocks that the bench needs, the drawn ones among them extracted |
| extracted | A drawn block's own netlist from its extraction, in its own sign-off |
| model | The statistical model, whose parameters come from block simulations at the same corner with the drawn blocks extracted |

| Corner | Devices | Passives | Supply | Temperature | rext |
|---|---|---|---|---|---|
| ss_hot | slow | worst case | 1.14 V | 85 C | 50.5 ohm |
| tt | typical | typical | 1.20 V | 25 C | 50.0 ohm |
| ff_cold | fast | best case | 1.26 V | -40 C | 49.5 ohm |

The receiver is 100 ohm differential with 250 fF per side, each transmitter pad is 200 fF, and each of the four phases is driven from 50 ohm with 50 ps edges. The channels are board models and do not change with the chip corner. The short channel loses 3.00 dB and the long channel 14.02 dB at 1.2 GHz (limits 2.8 to 3.2 and 13.7 to 14.3 dB). The ngspice ladder's pulse response differs from the inverse FFT of its S21 by 0.87 % on the worse channel (limit 5 %).

A lane run compares 254 bits, two PRBS7 periods after settling. That is a functional check, not an error rate, and no figure here claims a low error rate from it.

### Eye and bit errors

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Long eye height at the receiver pads | 69.0 mV | 75.9 mV | 77.5 mV | at least 30 mV | lane_long, lane |
| Long eye width | 0.78 UI | 0.78 UI | 0.80 UI | at least 0.4 UI | lane_long, lane |
| Long bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 | lane_long, lane |
| Long held codes PU, PD and k read back from the legs | 52, 52, k = 13 | 46, 47, k = 13 | 41, 42, k = 13 | | lane_long, logic against the model |
| Short eye height at the receiver pads | 132.1 mV | 137.7 mV | 141.1 mV | at least 80 mV | lane_short, lane |
| Short eye width | 0.90 UI | 0.95 UI | 0.96 UI | | lane_short, lane |
| Short bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 | lane_short, lane |
| Short held codes PU, PD and k | 49, 52, k = 0 | 44, 46, k = 0 | 40, 42, k = 0 | | lane_short, logic against the model |

Each lane bench first runs the logic's calibration against the model at the corner, loads the held codes through ZOVR and starts from the DC point with high speed on.

### Impedance, swing and de-emphasis

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Pull-up after calibration, swing code 11 | 49.3 to 51.4 ohm | 47.9 to 50.2 ohm | 48.0 to 49.4 ohm | 42.5 to 57.5 ohm | zcal, blocks, 8 samples |
| Pull-down after calibration, swing code 11 | 48.9 to 50.0 ohm | 48.2 to 49.4 ohm | 48.0 to 49.2 ohm | 42.5 to 57.5 ohm | zcal, blocks, 8 samples |
| Pull-up after calibration, swing code 27 | 49.2 to 50.4 ohm | 48.6 to 49.7 ohm | 47.9 to 49.3 ohm | 42.5 to 57.5 ohm | zcal, blocks, 8 samples |
| Pull-down after calibration, swing code 27 | 49.0 to 50.1 ohm | 48.2 to 49.3 ohm | 46.9 to 48.1 ohm | 42.5 to 57.5 ohm | zcal, blocks, 8 samples |
| Calibration errors over 8 samples | 0 | 0 | 0 | 0 | zcal, blocks |
| Held PU/PD codes at swing codes 0, 11, 27 and 31 | 48/52, 49/52, 52/53, 54/53 | 44/47, 45/48, 46/47, 47/48 | 40/43, 40/43, 41/43, 42/43 | 36 to 60 | dc, blocks, no mismatch |
| Calibration errors at the four swing codes | 0 | 0 | 0 | 0 | dc, blocks |
| DC swing at code 0 | 62.6 mVppd | 62.4 mVppd | 62.8 mVppd | at most 100 mVppd | dc, blocks |
| DC swing at code 31 | 450.1 mVppd | 452.6 mVppd | 455.2 mVppd | at least 400 mVppd | dc, blocks |
| De-emphasis at k = 0, codes 11 and 27 | 0.00 dB | 0.00 dB | 0.00 dB | -0.1 to 0.1 dB | dc, blocks |
| De-emphasis at k = 15, lower of codes 11 and 27 | 9.20 dB | 9.53 dB | 9.14 dB | at least 9 dB | dc, blocks |
| Smallest step from one k to the next, lower of codes 11 and 27 | 0.33 dB | 0.38 dB | 0.26 dB | at least 0 dB | dc, blocks |

Each impedance cell gives the range over both sides and all 8 fixed-seed mismatch samples. The pull-down codes sit one to four legs above the pull-up codes, because the pull-down leg's 3.4u switch is more resistive than the pull-up's 10u switch. The transistor calibration of the dc bench holds codes within one of the model's at codes 11 and 27 at all three corners, as the [note on the logic's calibration against the model](notes/logic-calibration-model.md) explains.

The calibration sets the impedance at the die's temperature, and the codes are then held while the die can move anywhere from -40 to 85 C. With the codes of each corner's own calibration held, every pull-up and pull-down of both sides stays within the band at -40 and 85 C, at swing codes 11 and 27, so no restart is needed after a temperature change.

| Held impedance at -40 and 85 C, codes of the corner's own calibration | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Lowest and highest pull-up or pull-down, either side, swing codes 11 and 27 | 47.50 to 50.32 ohm | 47.59 to 50.19 ohm | 48.06 to 50.34 ohm | 42.5 to 57.5 ohm (project rows) | drift, blocks |

The drift figures come from the drift bench in the CI run of commit c9ec541, with tx_drv extracted and the other blocks as schematics. The largest move from the calibrated value is 3.5 % (the pull-down calibrated at ff_cold, taken to 85 C). The pull-down switch's resistance rises by about a quarter over the range, but the switches carry only 6 to 12 % of each leg, and rppd moves about 1.6 % (the note on the impedance drift).

### Return loss

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Differential return loss at the pads, worst from 10 MHz to 1.2 GHz over both profiles and both static data states | 10.87 dB | 10.64 dB | 10.45 dB | at least 10 dB (project row) | return_loss, tx_drv extracted |
| Long profile (code 27, LONG_K), either data state | 10.87 dB | 10.78 dB | 10.45 dB | | return_loss |
| Short profile (code 11, k = 0), either data state | 10.87 dB | 10.64 dB | 10.55 dB | | return_loss |
| Shunt capacitance of one side at 1.2 GHz, long and short profile | 1,632 and 1,629 fF | 1,652 and 1,674 fF | 1,725 and 1,701 fF | | return_loss |

The bench runs a small-signal analysis of both driver sides at the held codes that the logic finds on the model at the corner, with the extracted tx_drv, the 200 fF pads and Vs from tx_vreg with its decap, against a 100 ohm differential port. Every case is worst at 1.2 GHz, where the capacitance on each pad sets it. Each leg's pull-down switch is 3.4u against the pull-up's 10u, which took about 0.35 pF off each pad, and the drawing starts the pad buses on Metal3 and raises the post straps to Metal4. The first drawing, with a 10u pull-down switch, gave 8.56 to 9.17 dB. The [note on the return loss](notes/return-loss.md) shows where the capacitance sits and the attempts that met the row. The plot is [SDD22 against frequency](plots/return_loss.png).

### Output stage

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit or budget | Source |
|---|---|---|---|---|---|
| Pad rise and fall, 20 to 80 %, code 48, k = 0, into 50 ohm and 200 fF | 121 and 121 ps | 90 and 76 ps | 72 and 55 ps | each at most 125 ps (0.3 UI) | drv_edge, extracted |
| Rise over fall | 1.01 | 1.19 | 1.32 | at most 1.5 (budget) | drv_edge, extracted |
| Pad capacitance of one side with every leg off, 1.2 GHz, without the pad | 1,674 fF | 1,670 fF | 1,667 fF | about 1,550 fF | drv_edge, extracted |
| Common mode at the pads into the transmitter test load, peak to peak, k = 0 and LONG_K | 7.0 and 6.8 mV | 8.3 and 8.3 mV | 12.5 and 12.5 mV | at most 20 mV, worse split (project row) | drv_cm, blocks |
| The same, rms above 450 MHz, k = 0 and LONG_K | 1.1 and 1.0 mV | 1.5 and 1.5 mV | 2.0 and 1.9 mV | | drv_cm, blocks |
| Common mode at the transmitter pads in the lane, peak to peak, long and short | 13.2 and 20.1 mV | 13.7 and 22.6 mV | 15.2 and 25.3 mV | | lane_long and lane_short, lane |
| Pre-drivers, both sides, long profile | 1.37 pJ/bit | 1.38 pJ/bit | 1.57 pJ/bit | goal 1.4 pJ/bit at tt | lane_long, lane |

Each pre-driver gates every data input with hs_en onto a bus, and each group of legs is a NAND2 of its bus and its code bit into an inverter sized for its legs, so a group that is off draws no gate charge and loads its bus as much as when it is on. The pre-driver holds 180 transistors a side. Every bus takes its data input AND a copy of it delayed through one inverter from the complementary input, so every bus rises about one inverter delay late and falls on time, and the pull-down buses' front stages skew their edges further (P/N 2.86 and 1.69). Every gate rises and falls in about the same time, so the charge that one side's gates couple into its pad cancels the other side's, and the gates of one kind on one bus cross within 2.9, 4.7 and 4.7 ps of each other at tt, ss_hot and ff_cold (bench/tb_drv.sp with the drawn gate wiring, hand runs on the widths of commit 883acd9). That offset lowers the common mode, because the pull-up switch conducts only in the top of its gate's swing, and the pre-driver's own budgets (edge ratio at most 1.5, gate skew at most 5 ps) are met at the three corners. Both pre-drivers draw 1.45 pJ/bit on bench/tb_drv.sp in the long profile at tt, against a goal of 1.4. The transmitter test load of drv_cm is 200 fF and 50 ohm from each pad to a common node decoupled to ground, with a PRBS7 period from bench sources at code 48 and Vs at 400 mV. The bench receiver of the lane terminates only the difference, so the lane's own figures include the common mode reflected from it and carry no limit. The plots show both pads and their common mode at tt [before](plots/tx_cm_before_tt.png) (commit 89b71cf) and [after](plots/tx_cm_after_tt.png) (the CI run above) the gated pre-driver.

tx_lane takes park as a port that drives both pre-drivers' park inputs, and the lane benches hold it low. With park high and hs_en low, every pull-up gate is low and the pull-down legs of the held code are on, so both pads sit at 0 V. On bench/tb_drv.sp (schematic tx_drv, hand runs on the pre-driver of commit 883acd9) the pads sat within 0.002 mV of 0 V with park high and every gate under 0.2 uV with hs_en and park low, at the three corners. The power bench measures the parked lane on the lane deck at the three corners.

### Regulator and Vs

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Long lane Vs over the comparison window | 386.4 to 408.5 mV | 386.1 to 407.1 mV | 385.9 to 406.5 mV | 380 to 420 mV (project row) | lane_long, lane |
| Short lane Vs over the comparison window | 198.4 to 200.4 mV | 197.9 to 200.2 mV | 197.4 to 200.4 mV | 190 to 210 mV (project row) | lane_short, lane |
| Start from enable, slowest of codes 0, 11, 27 and 31 | 360 ns | 321 ns | 545 ns | at most 1707 ns, the default SETTLE (project row) | vreg_start, blocks |
| Turn-on step at code 31, no load to Vs/106, back within 1 % | 150 ns | 101 ns | 65 ns | at most 213 ns, the default HS_SETTLE (project row) | vreg_step, blocks |
| Code 27 to 11 with the bleed, error at the end of the default settle | -0.26 % | -0.31 % | -0.35 % | within 1 % (project row) | vreg, blocks |

Vs is lowest on PRBS7's longest runs of equal bits, where it stays 5.9 to 8.4 mV inside the band. The band is 5 % around 12.5 mV x (code + 5). The project rows are the project's own additions to the specification.

### Energy per bit

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Long profile | 4.29 pJ/bit | 4.67 pJ/bit | 5.21 pJ/bit | at most 12 pJ/bit at tt | lane_long, lane |
| Short profile (stretch row) | 3.15 pJ/bit | 3.54 pJ/bit | 3.82 pJ/bit | at most 6 pJ/bit at tt | lane_short, lane |

The long profile at tt is 0.33 pJ/bit under the design target of 5 pJ/bit, and the short profile 0.54 pJ/bit over its target of 3. The Energy section gives the definition and the share of each block.

### Model

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Source |
|---|---|---|---|---|---|
| Long eye height at LONG_K = 13, 1e-12 | 59.6 mV | 64.2 mV | 65.9 mV | at least 30 mV (project row) | model |
| Timing margin at 1e-12 on the long channel (stretch row) | 0.66 UI | 0.68 UI | 0.70 UI | at least 0.25 UI | model |
| Short eye height, code 11, k = 0, 1e-12 | 131.6 mV | 134.6 mV | 136.6 mV | | model |
| LONG_K's shortfall against the best k of the sweep | 0.00 mV | 0.00 mV | 0.00 mV | at most 0.5 mV at ss_hot (project row) | model |
| Long eye on the flat variant of the long channel, k = 13 (gates nothing) | 44.7 mV | 50.1 mV | 51.3 mV | | model |
| Model against transistors, long channel (model, lane) | 7.0 % (73.8, 69.0 mV) | 3.2 % (78.4, 75.9 mV) | 2.3 % (79.3, 77.5 mV) | at most 20 % | lane_long, model and lane |
| Model against transistors, short channel (model, lane) | 5.0 % (138.8, 132.1 mV) | 2.2 % (140.8, 137.7 mV) | 1.2 % (142.8, 141.1 mV) | at most 20 % | lane_short, model and lane |
| Logic bench, failed checks and unknown outputs after reset | | 0, 0 | | 0, 0 | logic, Icarus and cocotb |

A figure at 1e-12 is an estimate of the model, never a property that 254 simulated bits could show. The model states the jitter and noise that it assumes.

| Impairment | Assumed | Taken from |
|---|---|---|
| Random jitter of the bench phases | 1 ps rms | Assumed, because the transistors are silent in transient |
| Noise of the driver legs, the termination and the regulator | 169 uV rms at the pads at tt | A `.noise` run at the corner |
| Deterministic jitter of the serialiser | 13 ps peak to peak at tt | One PRBS7 period through tx_mux41 at the corner |

Each lane bench compares the model with its own run. Before its lane deck it simulates the regulator, the driver levels at its swing code and k, the pad edge and the serialiser's runs deck at the corner, and it takes the model's eye over the lane's bits and window without noise or jitter. The [note on the model against the transistor lane](notes/model-compare-gap.md) records how the serialiser's timing terms came into the model, and the [note on the statistical eye](notes/model-statistical-eye.md) describes the model itself. What each bench costs to run is in the [note on the lane run time](notes/lane-run-time.md).

## Latency

Latency runs from the wclk edge that takes in a word to the differential crossing at the transmitter pads that starts its bit 0. The limit is 20 ns and the design target 10 ns. It is measured on transistors with the logic in co-simulation, in both profiles and at each corner.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit |
|---|---|---|---|---|
| Latency, long profile | 4.31 ns | 4.16 ns | 4.05 ns | at most 20 ns |
| Latency, short profile | 4.36 ns | 4.19 ns | 4.07 ns | at most 20 ns |
| Marked bit on ser8, q0 and dm after the taking edge | 0.78, 2.47 and 3.83 ns | 0.51, 2.49 and 3.81 ns | 0.32, 2.49 and 3.79 ns | |
| Width of the marked bit at the pads, long and short | 1.07 and 1.00 UI | 1.06 and 1.02 UI | 1.02 and 1.02 UI | |

These come from the latency bench in the CI run of commit 883acd9, on the lane with the three drawn blocks extracted and the routed sclk-to-ser8 delays of the flow (0.74, 0.47 and 0.28 ns at ss_hot, tt and ff_cold). Both profiles take the same path, and the short one crosses about 20 to 40 ps later.

The stages of the pipeline, before and after the cut of the logic's word register:

| Stage from data_in to the pads | Before the cut | After the cut |
|---|---|---|
| Word register in tx_ctrl (wclk) | at the taking edge | removed |
| ser8 of tx_ser16 (sclk) takes bit 0 | 3.77 ns | 0.44 ns |
| tx_mux21 of tx_ser84 (ck300) passes it to q0 | 5.79 ns | 2.45 ns |
| tx_mux41 (retimed on ck270, selected in window 0) puts it on dm | 7.12 ns | 3.79 ns |
| Crossing at the transmitter pads, long and short profile | 7.38 and 7.41 ns | 4.05 and 4.07 ns |

Every time counts from the wclk edge that takes in the marked word. Both columns come from the latency bench at tt, on the schematic with tx_mux41 extracted and a logic delay of 0.40 ns, in worktree runs of 2026-12-21 (commit c08896b before the cut, commit 48ac191 after it). The cut takes exactly half a word clock (3.33 ns) off every stage after the logic.

## Energy

Energy per bit is the charge drawn from the lane's supply over two PRBS7 periods, times the supply voltage, divided by the bits sent. The bench sources (phases, reference, data and termination) are excluded, and the clock buffers and the regulator are included. The logic is simulated as logic in the lane benches, so its energy is not part of these figures. The totals are in the energy table under Electrical characteristics.

The share of each block is defined as follows.

| Share | Blocks | What is counted |
|---|---|---|
| Clocks | tx_clkbuf, tx_clkdiv | Energy drawn from vdd |
| Serialiser | tx_ser84 (four tx_mux21), tx_mux41 | Energy drawn from vdd |
| Pre-drivers | tx_predrv, both sides | Energy drawn from vdd |
| Driver | tx_drv, both sides | The energy taken from Vs |
| Regulator | tx_vreg | Its drop-out from vdd to Vs at the driver's current, and its bias |

| Share, pJ/bit, long profile (code 27, k = 13) | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) |
|---|---|---|---|
| Clocks | 0.669 | 0.755 | 0.851 |
| Serialiser | 0.770 | 0.864 | 0.964 |
| Pre-drivers | 1.370 | 1.381 | 1.570 |
| Driver | 0.432 | 0.461 | 0.474 |
| Regulator | 1.050 | 1.209 | 1.345 |
| Total | 4.291 | 4.669 | 5.205 |

| Share, pJ/bit, short profile (code 11, k = 0) | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) |
|---|---|---|---|
| Clocks | 0.669 | 0.755 | 0.851 |
| Serialiser | 0.770 | 0.864 | 0.964 |
| Pre-drivers | 1.174 | 1.319 | 1.339 |
| Driver | 0.069 | 0.073 | 0.075 |
| Regulator | 0.464 | 0.531 | 0.594 |
| Total | 3.146 | 3.541 | 3.823 |

Both profiles come from lane_long and lane_short at each corner in the CI run of commit 883acd9, on the lane with the three drawn blocks extracted, every deck with its supply probes. The pre-drivers still take the largest share, but each group's data devices now switch only while its group is enabled, so the long profile at tt fell from 6.000 to 4.669 pJ/bit (pre-drivers from 2.554 to 1.381) against the lane of commit 46079e2. The driver takes Vs/200 on a transition bit and more on a repeated bit under de-emphasis, which is why it is six times larger at code 27 and k = 13 than at code 11 and k = 0.

## Area

Three blocks are drawn, each by its own klayout.db script with the kit's PCells, and each is signed off on its own with DRC, LVS, a capacitance-only extraction and one row on the block. Every bench of the lane simulates their extracted netlists, with each group of parallel equal devices written as one device with a multiplier (the note on the lane's admission of the drawn blocks). The figures below come from `signoff run` of each block's configuration in the CI run of commit 46079e2, extracted.

| Block | Size | Area | Wiring capacitance | DRC, LVS | Row on the block (tt, ss_hot, ff_cold) |
|---|---|---|---|---|---|
| tx_mux41 | 151.3 x 87.9 um | 13,298 um2 | 1,135 fF | 0 errors, match | shortest pulse with 0x0086 repeated 0.986, 0.968 and 0.994 UI (at least 0.5 UI) |
| tx_clkbuf | 193.7 x 13.6 um | 2,642 um2 | 153 fF | 0 errors, match | worst phase error at the tx_mux41 pins 1.76, 1.93 and 3.31 ps (within 5 ps) |
| tx_drv, one side (two in the lane) | 146.8 x 143.3 um | 21,036 um2 | 2,162 fF | 0 errors, match | worse pad edge, 20 to 80 %, at code 48 into 50 ohm and 200 fF, 0.214, 0.267 and 0.181 UI (at most 0.3 UI) |

tx_mux41 retimes its four inputs with master-slave flops whose second slave stage gives the complement bit at the same time as the true one, and it selects each window with a NAND2 of the bit and a 25 % pulse made once from the phases. Grounded shields run beside the pulse rows, and the four window outputs carry equal loads. tx_clkbuf holds the four chains side by side in the order of their pins at tx_mux41, with 7.22 um output routes. tx_drv holds each array in two rows of 47 unit legs with a dummy at each row end, every binary group placed in point-symmetric pairs about the array's centre, with the pad on TopMetal2 and Vs and ground on TopMetal1. The pull-down legs carry a 3.4u switch against the pull-up legs' 10u, so their rows are shorter, and the pad buses start on Metal3 with the post straps on Metal4. Its script prints the wiring resistance, which the extraction leaves out: 0.411 ohm on the pull-up path (vs pin to pad pin) and on the pull-down path (pad pin to vss pin), against 0.5 ohm. tx_lane carries the three parts of it (0.137 ohm to vs, 0.273 ohm to the pad, 0.137 ohm to vss) as resistors. The pad capacitance of one side with every leg off is 1,670, 1,674 and 1,667 fF at tt, ss_hot and ff_cold, and the pad rises in 89, 111 and 75 ps against a fall of 63, 104 and 46 ps (extracted, same runs).

tx_mux41's own timing goals are not all met (Open items). In its sign-off, on the worst of 0x0086, 0x0F0F and one PRBS7 period, with tx_clkbuf drawn:

| Figure (extracted) | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Goal |
|---|---|---|---|---|
| Worst edge placement error of the four outputs | 0.087 UI | 0.056 UI | 0.032 UI | at most 0.05 UI |
| Complement skew, dm and dp | 19.1 and 16.3 ps | 12.6 and 10.9 ps | 7.2 and 6.0 ps | under 10 ps |
| Worst phase error at the tx_mux41 pins | 1.9 ps | 1.7 ps | 3.3 ps | within 5 ps |
| Energy of tx_mux41 on PRBS7, and of tx_clkbuf with tx_clkdiv in reset | 0.73, 0.57 pJ/bit | 0.82, 0.64 pJ/bit | 0.91, 0.72 pJ/bit | 0.6 pJ/bit for tx_mux41 |

The [note on the tx_mux41 layout](notes/mux41-layout.md), the [note on tx_clkbuf's layout](notes/clkbuf-layout.md) and the [note on tx_drv's layout](notes/drv-layout.md) describe the floor plans, and the [note on tx_mux41 edge timing](notes/mux41-edge-timing.md) records every attempt.

The other blocks are not drawn, so the lane has no total area yet. The logic after the kit's stock OpenROAD flow:

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast corners, 5 % derate, ser8 hand-off included | 0.087 ns (ser8[6] against the hand-off at the slow corner) | at least 0 ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.081 ns (data_in into the PRBS7 checker at the fast corner) | at least 0 ns |
| Detailed router's violations | 0 | 0 |
| Kit's KLayout DRC on the final GDS | 0 | 0 |
| Routed sclk-to-ser8 delay, slow maximum, typical maximum, fast minimum | 0.736, 0.470 and 0.284 ns | |
| Standard cells without fillers | 2,371 | |
| Core area at 35 % utilisation | 80,695 um2 | |

These come from the flow bench (`signoff sim signoff/tahven.toml flow`, one core, worktree run of 2026-12-21 on commit afaf7ae, the routed layout with OpenRCX parasitics). The 1024-entry table of tx_deemph's split is the largest block at 658 cells. The [note on the logic flow](notes/logic-flow.md) gives the flow's settings and constraints, and the [note on the ser8 hand-off](notes/ser8-handoff.md) the output delays of ser8. The stock flow's `make lvs` fails as installed, so it is not run.

## Plots

- Eyes at the receiver pads, 254 bits each, from lane_long and lane_short in the CI run of commit 883acd9 (lane, with the three drawn blocks extracted). bench/lane.py drew them, and they were copied from the run's folders.
  - Long channel: [tt](plots/eye_long_tt.png) 75.9 mV and 0.778 UI, [ss_hot](plots/eye_long_ss_hot.png) 69.0 mV and 0.783 UI, [ff_cold](plots/eye_long_ff_cold.png) 77.5 mV and 0.800 UI.
  - Short channel: [tt](plots/eye_short_tt.png) 137.7 mV and 0.952 UI, [ss_hot](plots/eye_short_ss_hot.png) 132.1 mV and 0.902 UI, [ff_cold](plots/eye_short_ff_cold.png) 141.1 mV and 0.962 UI.
- [Statistical eye of the long channel at tt](plots/stat_eye_long_tt.png): contours of a one's inner level at 1e-3 to 1e-12, code 27 and k = 13, from the model bench in the same CI run (model).
- [Bathtub of the long channel at tt](plots/bathtub_long_tt.png): 0.683 UI of opening at 1e-12, from the model bench in the same CI run (model).
- [Return loss](plots/return_loss.png): SDD22 against frequency at tt, ss_hot and ff_cold, the worst case of each corner, from the return_loss bench in the same CI run (blocks, tx_drv extracted), drawn by `python -m model.return_loss` from the run's folders.
- Common mode at the pads into the transmitter test load at tt, k = 0 and LONG_K, from the drv_cm bench: [before](plots/tx_cm_before_tt.png) the gated pre-driver (commit 89b71cf, the first drawing of tx_drv, run by hand with `signoff sim`) and [after](plots/tx_cm_after_tt.png) it (the CI run of commit 883acd9, with the third edge offset). bench/drv_cm.py drew both.
- [Training trace at tt](plots/training_trace.png): the code and decision of both searches against word clock at swing codes 11 and 27, from the logic against the committed tt parameter set (model, parameters from the schematic). It was committed with commit 8939df0, and `make training-trace` remakes it.
- [Channel loss](plots/channel_loss.png): SDD21 of both channels from scikit-rf and from the ngspice ladders, written from the channel bench's sweep and committed with commit 11f3a9a (channel models). The channels have not changed since.
- Layouts, from `make layout-plot`: [tx_mux41](plots/tx_mux41_layout.png) (attempt 15, 151.3 x 87.9 um) and [tx_clkbuf](plots/tx_clkbuf_layout.png) (193.7 x 13.6 um) on commit 46079e2, and [tx_drv](plots/tx_drv_layout.png) (one side, 146.8 x 143.3 um) on commit 3ece489.

## Receiver slice

The receiver slice takes the lane's two pads at the far end of either board's channel. Its first blocks are built: a termination that the receiver calibrates against its own external 50 ohm resistor with the transmitter's search and comparator, a front end with two peaking settings, and four trimmed samplers, one on each 600 MHz phase. The phase interpolator, the deserializer, the receiver's logic and the whole link are not built yet (Open items below). Every block is a schematic, and none is drawn.

```
  rxp, rxn --+-- rx_term (63 legs a side to vtc, 20 pF) --+
             |                                             |
             +--> rx_ctle (peak[1:0]) --> rx_samp x 4 (ck0..ck270, trim[4:0]) --> q0..q3
  rx_zcal_rep (replica on the receiver's rext) --zq, vhalf--> tx_zcal_cmp --> rx_zcal (tx_zcal_fsm) --> code[5:0]
```

### Pins of the receiver's blocks

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | every block | supply | 1.2 V supply (plus or minus 5 %) and ground |
| rxp, rxn | rx_term, rx_ctle | input | Receiver pads, common mode Vs/2 of the transmitter (31 to 225 mV over swing codes 0 to 31) |
| vtc | rx_term | inout | Common node of both arrays, decoupled inside by 20 pF of cap_cmim |
| code[5:0] | rx_term | input | Termination code from rx_zcal, binary, lowest bit first |
| en | rx_term, rx_zcal_rep, rx_ctle | input | High turns the block on. With en low every leg, bias and divider is off |
| vref | rx_zcal_rep | input | 0.6 V reference, as the transmitter's (gate load only) |
| zq | rx_zcal_rep | inout | Calibration pad for the receiver's own external 50 ohm 1 % resistor to ground |
| vcal, vhalf | rx_zcal_rep to tx_zcal_cmp | output | zq and half the replica's top, to the comparator's inputs |
| peak[1:0] | rx_ctle | input | Peaking setting: 00 long, 01 short, 10 and 11 flat |
| outp, outn | rx_ctle to rx_samp | output | Amplified signal, common mode held at 0.30 V |
| ck | rx_samp | input | One of the four 600 MHz phases. The sampler decides on its rising edge |
| trim[4:0] | rx_samp | input | Offset trim, 0 to 31, monotonic, zero trim between 15 and 16 |
| q, qb | rx_samp | output | Decision (q high when inp was above inn), held until the next rising ck |

### Calibration of the termination

rx_zcal (`rtl/rx_zcal.sv`) is the receiver's calibration sequencer. It runs the transmitter's linear search (tx_zcal_fsm, unchanged) on a replica of one termination array. A pulse on start turns the replica and the comparator on for 8 word clocks, then the search starts at code 32 and steps once every two word clocks. The code at which the comparator's decision changes is held on code[5:0], and done is set. A time-out or a code outside 36 to 60 sets its flag and keeps the default code 48. The replica and the comparator are then turned off, and the supply current falls under 1 uA.

The replica is fed from a tap held near 0.2 V, so its switches work where the termination's do at the long profile's common mode. vhalf is half the replica's own top, so the comparison is between the replica and rext alone. The bench rx_zcal runs the whole calibration on transistors with rx_zcal in d_cosim, and then measures each side's termination with the held code at input common modes of 31 and 225 mV, on 8 mismatch samples at each corner.

### Front end and samplers

rx_ctle is a PMOS-input differential amplifier with a resistor and a capacitor between the sources of its pair. Its output common mode is held at 0.30 V by feedback, in the middle of the samplers' input window of 0.20 to 0.40 V. Use peak code 00 on the long board and 01 on the short board. The long setting has no switch in its path. Each input presents about 110 fF at 1.2 GHz.

rx_samp is a StrongARM latch with a PMOS input pair, whose outputs are driven straight from the latch nodes and held by a weak keeper for the rest of the period. A small static PMOS preamplifier ahead of the latch takes the latch's own offset off. The trim is a small second pair on the latch whose gates two resistor ladders set from the code. It is found by a linear search with the inputs shorted at the input common mode, which leaves at most one step (1.7 to 2.5 mV) of offset.

### Receiver figures

Figures of the receiver's own rows come from the CI run of commit 749bc0e (`.ci/run` on a clean clone with an empty HOME, 2026-12-23), in which `signoff run signoff/rx.toml` ended SIGNOFF OPEN on the one row listed below and caught its fault. Every block is simulated from its schematic, and the bench transmitter of rx_front from the lane's block decks with tx_drv extracted. Ranges over 8 mismatch samples are marked.

| Figure | Slow (ss_hot) | Typical (tt) | Fast (ff_cold) | Limit | Bench |
|---|---|---|---|---|---|
| Termination a side at 31 mV of common mode, 8 samples | 46.2 to 48.0 ohm | 46.1 to 48.1 ohm | 45.7 to 47.9 ohm | 42.5 to 57.5 ohm | rx_zcal |
| Termination a side at 225 mV of common mode, 8 samples | 49.0 to 51.4 ohm | 48.0 to 50.4 ohm | 47.1 to 49.5 ohm | 42.5 to 57.5 ohm | rx_zcal |
| Held code, 8 samples | 54 to 56 | 48 to 50 | 43 to 45 | 36 to 60 | rx_zcal |
| zq at the last strobe, 8 samples | 93.2 to 95.4 mV | 100.2 to 102.8 mV | 107.6 to 110.3 mV | 31 to 225 mV | rx_zcal |
| Supply after calibration, 8 samples | 0.11 uA | 0.09 uA | 0.10 uA | at most 1 uA | rx_zcal |
| rx_ctle gain at 1.2 GHz, long setting, lower of 31 and 225 mV, four samplers as load | 6.69 dB | 7.45 dB | 8.09 dB | at least 6 dB | rx_ctle |
| rx_ctle output common mode | 287 mV | 302 mV | 318 mV | 200 to 400 mV | rx_ctle |
| rx_ctle power, 31 mV | 0.99 mW | 1.31 mW | 1.76 mW | budget 1.5 mW at tt | rx_ctle |
| Sampler offset after trim, 8 samples | 0.10 to 1.50 mV | 0.02 to 1.62 mV | 0.02 to 1.62 mV | at most 2 mV | rx_samp |
| Sampler offset before trim, sigma of 8 samples | 3.42 mV | 4.03 mV | 4.22 mV | printed | rx_samp |
| Sampler clock to output, 5 mV, 8 samples | 361 to 441 ps | 266 to 291 ps | 188 to 206 ps | at most 417 ps (open at ss_hot) | rx_samp |
| Bit errors, long and short channel | 0 and 0 of 254 | 0 and 0 of 254 | 0 and 0 of 254 | 0 | rx_front |
| Eye at the sampler inputs, long channel | 139.2 mV, 0.67 UI | 157.1 mV, 0.66 UI | 166.0 mV, 0.66 UI | printed | rx_front |
| Eye at the sampler inputs, short channel | 267.2 mV, 0.88 UI | 315.9 mV, 0.89 UI | 367.4 mV, 0.91 UI | printed | rx_front |
| Energy of rx_ctle and four rx_samp, long profile | 0.79 pJ/bit | 1.03 pJ/bit | 1.36 pJ/bit | printed | rx_front |

The rx_ctle power is from its own bench on the same schematic (`signoff sim`, 2026-12-23). The receiver's CPU in that run was 0.12 to 0.17 CPU minutes for each calibration sample, 0.43 to 0.46 for each sampler sample and 6.2 to 6.9 for rx_front at each corner, and every bench ended within half of its time-out except rx_ctle, whose transient step the next commit lengthened (2.7 to 2.9 minutes of wall time against 5, now about 45 CPU seconds alone).

At ss, -40 C and 1.14 V, outside CI, the termination holds 45.6 to 51.5 ohm with codes 53 to 55 over 8 samples (`make crossed`, before the samplers' last change, which does not touch it). rx_ctle and rx_front were run there by hand only with earlier samplers (9.53 dB in the long setting with 4 x 15 fF of load, and 0 errors on both channels), and are not yet run with the present ones.

## Open items

`signoff/pending` lists every row not met yet, every part not built yet, and the project's own design budgets still missed. Every row of the specification and of the transmitter is met, and tahven and the drawn blocks end SIGNOFF PASS. The receiver's configuration ends SIGNOFF OPEN on one row, the sampler's clock to output at ss_hot.

| Item | State |
|---|---|
| tx_predrv_edges | Both pre-drivers draw 1.45 pJ/bit in the long profile at tt on bench/tb_drv.sp against the goal of 1.4, after three recorded attempts (Output stage above). The edge ratio and gate skew budgets of the same item are met. |
| tx_mux41_timing | tx_mux41's own edge, skew and energy goals are not all met (Area above). |
| rx:spec:rx_samp_clk_to_q | One of 8 samples takes 441 ps at ss_hot and 0.40 V of common mode against 417 ps, after three recorded attempts (Receiver slice above, and the note on the receiver sampler). A sampler that met it took rx_ctle's long gain at 1.2 GHz to 2.8 dB. |
| rx_clkpi, rx_des84, rx_ctrl, rx_link | The phase interpolator, the deserializer, the receiver's logic and the link rows are not built yet. |
| tahven_rates:spec:long_vs_high_0g6 | The lane at 0.6 Gb/s (make lane-0g6, outside CI) reaches 420.3 mV on Vs at ss_hot against the 420 mV band, because seven alternating bits last 11.7 ns at that rate and only tx_vreg's decap answers within that time (Data rates above, and the note on Vs at the slower rates). No attempt at a fix has been made yet. |
| tx_mux41_prbs_wall | tx_mux41's PRBS7 bench took 22.4, 18.4 and 15.8 minutes of wall time at ff_cold, ss_hot and tt in the CI run of commit d6ddf78, over half of its 30-minute time-out (15.4 at ff_cold in the run of c9ec541). It passed, but it has less margin for a busy machine than the project requires. |
| ci_wall | On a machine with eight cores of a 2.0 GHz Xeon, the CI run of commit d6ddf78 took 110 minutes against the budget of 90, and rx_front (20.7 of 25 minutes at tt), power_exit (20.4 of 30), drv_cm (12.2 of 19) and model (11.0 of 20 at tt) took over half of their time-outs. Every row passed. |

The common-mode row was met by the third way of offsetting the pull-up and pull-down gates. The first two (unequal gate edges, then even gate edges with a skew in the pull-down buses' front stages) reached 24 to 36 and 22 to 28 mV, and a delay of every bus's rising edge by one inverter, on top of a smaller front-stage skew, reached 7.0 to 12.5 mV. The [note on the pre-driver](notes/drv-predriver.md) records the attempts and the sweep of each.

tx_mux41_timing is a design item, not a row of the specification. After attempts 13 to 15, the window-0 edges are no longer early and every word meets the 0.05 UI goal, but PRBS7 moves an edge within a window by up to 27 ps, window 2 comes about 10 ps late, the drawn tx_clkbuf adds complement skew, and the select draws 0.73 to 0.91 pJ/bit on PRBS7. Every lane row is met with this block at every corner.
