# Receiver termination and its calibration

The receiver terminates each pad with 50 ohm to a common node, vtc, which a 20 pF cap_cmim holds to ground, so the common mode sees the two sides in parallel (25 ohm) as well as the difference seeing 100 ohm. Each side is an array of 63 legs in binary groups of a 6-bit code, and every leg is tx_drv's pull-down leg (a 1u x 7.9u rppd behind a 3.4u/0.13u NMOS switch). The switch sits on the vtc side, so it works at the link's common mode and the rppd takes the signal swing. A NAND of the code bit and en, and an inverter, drive each group of both arrays, so every leg is off while en is low. At 1.2 GHz the decoupling is under 7 ohm.

The calibration follows "Tahven lane architecture, Receiver slice" and W4 of "Design review of the lane plan, Review of the receiver slice plan". It compares a replica of one array against the receiver's own rext, with the transmitter's search and a copy of tx_zcal_cmp.

## Replica

rx_zcal_rep holds the same legs as one termination array, with each switch on the top side, and rext on the zq pad below them. An amplifier with an NMOS pair and a PMOS pass device holds a rail at vref (0.6 V), and eleven unit rppd in parallel (about 200 ohm) feed the replica's top from that rail. With a calibrated replica and rext below it, the top sits at 0.18 to 0.22 V over the corners, so the replica's switch works near the common mode of the long profile (about 188 mV) as the termination's does. The rail is regulated rather than the top itself, because an NMOS pair can't take a 0.2 V input.

vhalf is the midpoint of a divider of two 10 kohm rppd on the top node itself. The comparison of zq with vhalf is therefore between the replica and rext alone, and an error of the rail or of the tap resistor drops out. zq reaches the comparator's vcal input through an NMOS switch. While en is low, the bias, the amplifier, the pass device, the divider and the legs are all off.

| Port | Direction | Function |
|---|---|---|
| vref | in | 0.6 V reference, as the transmitter's (gate load only) |
| zq | pad | rext to ground |
| code0 .. code5 | in | Replica code, lowest bit first |
| en | in | Turns the replica, the rail and the divider on |
| vcal | out | zq to the comparator's inp |
| vhalf | out | Half the replica's top, to the comparator's inn |

## Sequence

rtl/rx_zcal.sv runs one search with tx_zcal_fsm unchanged, in its pull-up direction, because more legs raise zq as more pull-up legs do in the transmitter. A pulse on start turns the replica and the comparator on for 8 word clocks, so that the rail, the top and vhalf settle. The search then starts at code 32 and steps once every two word clocks, taking each decision from the second strobe as tx_seq does. The code at which the decision changes is held on code, and done is set. A time-out (48 decisions) or a code outside 36 to 60 sets timeout or window_error and keeps the default code 48. After done the comparator clock stops, and the replica and the comparator are turned off. tb/tb_rx_zcal.sv checks every code from 36 to 60, both window edges, stuck comparators, the controls after done and a restart during a search.

| Port | Direction | Function |
|---|---|---|
| clk | in | Word clock |
| start | in | Starts a calibration, clearing the flags and holding code 48 |
| cmp_out | in | Comparator decision, high when zq is above vhalf |
| rep_en, cmp_en, cmp_clk | out | Replica enable, comparator enable and its gated clock (the inverted word clock) |
| rep_code[5:0] | out | Code on the replica, the search code while searching |
| code[5:0] | out | Held code for rx_term, 48 until a calibration passes |
| busy, done, timeout, window_error | out | Status |

## Bench

bench/rx_zcal.py runs the whole calibration on transistors (rx_zcal_rep, tx_zcal_cmp, rx_term, rext and the pads) with rx_zcal in d_cosim, and then, in the same ngspice run and so on the same mismatch sample, four DC steps of a bench transmitter. Each step drives one pad from Vs and the other from 0 V, each behind 50 ohm, with Vs at swing code 0 (62.5 mV) or 31 (450 mV), so the input common mode is 31 or 225 mV and each side is measured high and low. Each side's termination is its voltage to vtc over the current in its 50 ohm source. The bench prints each side at each common mode twice, the held code, STATUS, the code-window margin, zq and vhalf at the last strobe, the replica and its top, and the supply current after the calibration. Every row in `signoff/rx.toml` has 8 fixed-seed mismatch samples at tt, ss_hot and ff_cold:

| Row | Limit |
|---|---|
| Termination of each side at 31 and 225 mV | 42.5 to 57.5 ohm |
| Held code | 36 to 60 |
| Calibrations with a time-out or a code outside the window | 0 |
| zq and vhalf at the last strobe | 31 to 225 mV |
| Supply current after calibration | at most 1 uA |

You can run one corner with `signoff sim -j 2 signoff/rx.toml rx_zcal --corner tt`, and ss_cold with `make crossed`, which runs `crossed/rx_crossed.toml` on 8 samples after the transmitter's crossings.

## Results

Runs of `signoff sim -j 2 signoff/rx.toml rx_zcal --corner tt,ss_hot,ff_cold` and `signoff sim -j 2 crossed/rx_crossed.toml rx_zcal --samples 8` at commit cbf41dc, 8 samples a corner, on the schematic. Every calibration ended with STATUS 0b001 (done, no error), and every row held.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Held code | 48 to 50 | 54 to 56 | 43 to 45 | 53 to 55 |
| Code-window margin | 10 legs | 4 legs | 7 legs | 5 legs |
| Termination at 31 mV, both sides | 46.1 to 48.1 ohm | 46.2 to 48.0 ohm | 45.7 to 47.9 ohm | 45.6 to 47.5 ohm |
| Termination at 225 mV, both sides | 48.0 to 50.4 ohm | 49.0 to 51.4 ohm | 47.1 to 49.5 ohm | 48.9 to 51.5 ohm |
| Replica at the held code | 47.7 to 49.7 ohm | 48.3 to 50.1 ohm | 47.1 to 49.2 ohm | 48.1 to 49.9 ohm |
| Replica top | 198 to 202 mV | 184 to 188 mV | 212 to 217 mV | 187 to 191 mV |
| zq at the last strobe | 100.2 to 102.8 mV | 93.2 to 95.4 mV | 107.6 to 110.3 mV | 95.3 to 97.6 mV |
| Supply after calibration | 0.09 uA | 0.11 uA | 0.10 uA | 0.06 uA |
| CPU a sample | 0.14 to 0.17 min | 0.16 to 0.20 min | 0.12 to 0.14 min | 0.15 to 0.20 min |

The termination rises with the common mode, by about 5 % from 31 to 225 mV at a fixed code (48.0 to 50.3 ohm at code 48 and tt in a DC hand run of rx_term at commit c7688a0), because the switch's gate drive falls as its source rises. The tap puts the calibration near the upper end, so 31 mV reads lowest, and the worst value over every run is 45.6 ohm at ss_cold (3.1 ohm inside the limit). The search holds the first code at which zq is above vhalf, so the replica ends up to one leg (about 1 ohm) under rext, which lowers every termination a little. At the deciding strobe, vhalf still carries about 0.15 mV of the last step (ss_hot sample 7), a sixth of a leg, because its 5 kohm source drives the comparator's 1 pF input.

## Window case

The lowest code is at fast devices and -40 C (43 at ff_cold, 7 legs over 36), and the highest at slow devices and 85 C (56 at ss_hot, 4 legs under 60). Unlike the transmitter's pull-up, slow devices at -40 C hold lower codes than at 85 C (53 to 55 at ss_cold), because the leg is about 2 % less resistive there (55.7 against 57.0 ohm at code 48 and a 200 mV common mode in DC hand runs of rx_term at commit c7688a0). The spread over the four corners is 13 legs, and 8 samples move the code by at most 2 legs at any corner.

## Not covered

Every figure comes from the schematic, since rx_term and rx_zcal_rep are not drawn. The other crossings of `crossed/tahven_crossed.toml` (ff_hot, ss_bcs, ff_wcs) were not run for the receiver, nor was the termination at a temperature other than its calibration's. The rows give the DC termination only, and the termination's return loss and common-mode impedance over frequency are not measured yet. No fault is planted on these rows, because each of them runs 8 samples.
