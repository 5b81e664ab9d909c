# Receiver front end (rx_ctle)

The front end amplifies the signal at the receiver pads for the four samplers and lifts its common mode from Vs/2 (31 to 225 mV) to the middle of their input window. It is a PMOS-input differential pair with one tail current source on each side and an RC network between the two sources. The resistor sets the DC gain and the capacitor shorts it at high frequency, so the gain at 1.2 GHz stays near that of the bare pair while the DC gain falls by the chosen amount. The drains carry rppd loads to ground, and an NMOS sink on each output takes whatever load current would lift the outputs above 0.30 V. A common-mode loop (20 kohm sense resistors, a PMOS-input amplifier and the sinks) holds the mean of the outputs at vdd/4 from an rppd divider. The block biases itself from its own PMOS diode and rppd, as tx_zcal_cmp does.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| inp, inn | input | Receiver pads, common mode 31 to 225 mV. Each carries about 110 fF at 1.2 GHz (94 to 125 fF over the corners), 5 fF of route included |
| peak0, peak1 | input | Peaking code, see below |
| en | input | High turns the block on |
| outp, outn | output | To the four rx_samp inputs. outp is in phase with inp |

With en low the bias, the tails, the common-mode amplifier and the divider are off, the sinks are held off and both outputs fall to vss through the loads. The supply then draws 0.04 to 5.4 nA. After en rises the outputs reach their common mode within 15 mV in 12 to 21 ns, set mostly by the bias node charging the 58 tail and mirror units.

## Peaking codes

| peak1, peak0 | Setting | Degeneration |
|---|---|---|
| 00 | Long | 1 kohm and 2.5 pF |
| 01 | Short | 1 kohm in parallel with 590 ohm of rppd behind a switch |
| 10 | Flat | 1 kohm in parallel with a wide switch |
| 11 | Flat | Both branches |

Use code 00 for the long board and code 01 for the short board. Codes 10 and 11 give the highest DC gain and a response that falls by 0.4 to 2.3 dB at 1.2 GHz. The long setting has no switch in its path, so its gain does not depend on how well a switch conducts at the source nodes.

## Circuit

| Part | Devices | Reason |
|---|---|---|
| Bias | 2 units of 4u/0.5u PMOS diode, rppd 1u x 61u, NMOS enable switch | About 37 uA at tt |
| Tails | 27 units each (about 500 uA at tt) | They keep 0.27 V across them at 225 mV input, ss and -40 C, where they need 0.18 V |
| Pair | 48u/0.13u, ng 8, each well on its own source | 4.8 mS at tt. The tied wells keep Vsg low enough for the tails' headroom |
| Loads | rppd 2u x 12u, 1.6 kohm | Larger than 0.30 V over the tail current, because the sinks carry the rest (about 300 uA at tt) |
| Degeneration | rppd 2u x 7.4u (1 kohm) and cap_cmim 41u x 41u (2.5 pF) across the sources | Zero near 64 MHz, pole near 0.2 GHz |
| Switches | PMOS split in two halves with their wells on either side, and an NMOS beside them | At 0.6 to 0.9 V on the sources a PMOS with its well on vdd is weak (a 40u switch measured 710 ohm at 0.65 V, ss and -40 C, and 320 ohm with its well on its source) |
| Common-mode loop | rppd 20 kohm sense, 60 kohm over 20 kohm divider, 37 uA PMOS-pair amplifier with an NMOS mirror, 150 fF on its output | The sense resistors cost about 0.4 dB of DC gain |
| Sinks | NMOS 32u/0.6u on each output | The area halves their share of the input offset, see below |

Each output carries 20 fF of route inside the block. The bench loads the outputs with four rx_samp, clock low and trim at the middle code, on a supply of their own so that the current figures are the front end's alone. Until the samplers existed it loaded each output with 4 x 15 fF, which the figures of the Results section below still assume. With the four real samplers of the design (8u preamplifier pair), the long-setting gain at 1.2 GHz and 31 mV is 6.69, 7.45 and 8.09 dB at ss_hot, tt and ff_cold, and 7.07, 8.04 and 8.92 dB at 225 mV (bench rx_ctle by `signoff sim`, schematic, 2026-12-23). With the samplers' earlier 24u preamplifier pair it was 2.77 dB at ss_hot, which the note on the receiver sampler records.

## Results

Every figure below comes from bench/tb_rx_ctle.sp on the schematic at commit 9b87f50 (later commits change only comments in the cell), without mismatch. The rows were run with `signoff sim -j 1 signoff/rx.toml rx_ctle` at each corner, and ss at -40 C and 1.14 V with `--corner ss_hot --at temp=-40`. The other figures come from hand runs of the same deck with the same model sections, which gave the same row values. Gains are differential, from the pads to the outputs, and the 1.2 GHz figure is the one that the row judges.

| Figure | ss_hot | tt | ff_cold | ss, -40 C, 1.14 V | Row |
|---|---|---|---|---|---|
| Gain at 1.2 GHz, long, 31 / 225 mV | 8.18 / 8.63 dB | 9.07 / 9.77 dB | 9.76 / 10.78 dB | 9.53 / 9.84 dB | at least 6 dB |
| DC gain, long, 31 / 225 mV | 3.07 / 3.65 dB | 3.03 / 3.65 dB | 2.91 / 3.64 dB | 3.57 / 4.08 dB | |
| Peaking, long, 31 / 225 mV | 5.11 / 4.99 dB | 6.04 / 6.12 dB | 6.86 / 7.14 dB | 5.95 / 5.75 dB | |
| Gain at 1.2 GHz, short, 31 / 225 mV | 8.15 / 8.59 dB | 9.01 / 9.71 dB | 9.68 / 10.68 dB | 9.49 / 9.79 dB | |
| DC gain, short, 31 / 225 mV | 6.61 / 7.45 dB | 6.77 / 7.67 dB | 6.86 / 7.86 dB | 7.29 / 8.07 dB | |
| Peaking, short, 31 / 225 mV | 1.54 / 1.14 dB | 2.24 / 2.04 dB | 2.82 / 2.81 dB | 2.19 / 1.72 dB | |
| Output common mode, both settings, 31 / 225 mV | 287.2 / 286.8 mV | 302.4 / 302.1 mV | 318.1 / 317.8 mV | 287.7 / 287.3 mV | 200 to 400 mV |
| Supply current, 31 / 225 mV | 0.87 / 0.84 mA | 1.09 / 1.07 mA | 1.39 / 1.36 mA | 0.84 / 0.81 mA | |
| Power, 31 mV | 0.99 mW | 1.31 mW | 1.76 mW | 0.96 mW | budget 1.5 mW at tt |
| Output swing with 135 mVpp of 1010 at 2.4 Gb/s, 31 / 225 mV | 408 / 439 mVpp | 421 / 474 mVpp | 430 / 506 mVpp | 473 / 498 mVpp | |
| Output common-mode ripple on that pattern, 31 / 225 mV | 4.2 / 3.8 mV | 4.6 / 3.7 mV | 5.8 / 4.0 mV | 3.9 / 3.5 mV | |
| Turn-on, en to common mode within 15 mV | 20.4 ns | 15.4 ns | 11.6 ns | 18.4 ns | |

At 2.4 Gb/s the 1.31 mW at tt is 0.55 pJ/bit. The bench takes about 15 CPU seconds at each corner.

Eight fixed-seed mismatch samples at tt (`--samples 8`, same commit) gave an input-referred offset with a sample sigma of 4.0 mV in the long setting and 3.4 mV in the short setting at 31 mV (range -5.9 to 6.1 mV in the long setting), an output common mode from 301.1 to 309.6 mV, and a long gain at 1.2 GHz from 8.95 to 9.13 dB. Eight samples fix sigma only to within about a factor of 0.7 to 1.7. No mismatch runs have been made at ss_hot or ff_cold.

## Problems met

**Too little gain in the first cut.** The first pair was 20u/0.13u at 480 uA with 800 ohm loads and the sinks taking 14 % of the tail. The long setting gave 0.8 dB at 1.2 GHz at tt (hand run of the schematic). The pair ran at a gm/Id of 7 (3.1 mS), its output resistance was 3.9 kohm, and the degeneration took most of what was left. The pair was widened to 48u (gm/Id near 10) and the loads were raised to 1.6 kohm with the sinks carrying about 60 % of the tail. Code 11, which leaves little degeneration, now gives 9.8 dB at DC and 8.9 dB at 1.2 GHz at tt and 31 mV, and the long setting keeps 9.1 dB at 1.2 GHz, because 2.5 pF across the sources is small beside 1/gm there.

**Switches that do not conduct at the source nodes.** The second cut put a pass gate (NMOS 10u, PMOS 20u with its well on vdd) in the long setting's path. At 31 mV input the sources sit near 0.6 V, where the gate measured 425 ohm at tt and 785 ohm at ss and -40 C, so the long setting's DC gain followed the switch. The long setting now has no switch in its path (code 00, the fixed 1 kohm alone), each PMOS switch is split into two halves with their wells on either side, and the short setting's branch carries 590 ohm of rppd in series with its switch.

**Transient window inside the turn-on.** The first bench measured the output over 7 to 12 ns after en rose. The bias node charges the 58 mirror units from a 37 uA diode, and the output common mode was still moving (372 mV peak to peak at tt). The bench now measures over 30 to 40 ns and prints the turn-on time beside the figures.

**Common-mode loop overshoot.** A 100 mV step of the input common mode in 50 ps dipped the output common mode by about 45 mV, and with 150 fF on the loop amplifier's output and the 16u/0.3u sinks it overshot by 36 % of the dip at ff_cold. 340 fF brought that to 25 %. After the sinks were lengthened (below), their gates add enough capacitance that 150 fF gives 22 % at ff_cold, and the output is back within 2 mV 4 ns after the step.

**Input offset.** With 16u/0.3u sinks the eight samples at tt gave an offset sigma of 4.5 mV in the long setting. Hand runs of the schematic at tt and 31 mV in the long setting, each moving one device by one sigma of the kit's mismatch, referred to the input 3.6 mV for one sink's threshold, 1.9 mV for the pair's 2 nm length spread (the kit draws it per device, whatever its area), 0.9 mV for the pair's threshold, and 0.8 and 0.6 mV for one tail's length and threshold. The sinks were made four times larger in area at the same W/L, which brought one sink's share to 2.0 mV and the sample sigma to 4.0 mV. The pair's share was left as it is, because a longer pair costs gain and input capacitance. The offset is larger than the samplers' 2 mV target, so the samplers' trim must be run with the front end in the path, with the receiver pads at one level (transmitter idle), to take it out.

## Running the bench

From the project root, at one corner:

    signoff sim -j 1 signoff/rx.toml rx_ctle --corner tt

The deck prints, for each setting and input common mode, `gain_dc_db_*`, `gain_db_*` (at 1.2 GHz), `peaking_db_*`, `cin_ff_*`, `offset_in_mv_*`, `out_cm_mv_*`, `idd_ma_*` and `power_mw_*`, then the transient figures `tran_out_cm_mv_*`, `tran_out_cm_ripple_mv_*`, `tran_swing_mvpp_*`, `tran_idd_ma_*` and `turn_on_ns_*`, and `idd_off_na`. The rows read `gain_long_db` (the lower of the two common modes in the long setting), `out_cm_min_mv` and `out_cm_max_mv` (over both settings and both common modes).

The planted fault tests/faults/ctle_sense_node.patch lands the second sense resistor on inn instead of outn. With it the output common mode reaches 536 to 601 mV at 31 mV input over the three corners, and the row ctle_out_cm_high misses.
