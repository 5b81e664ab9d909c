# Channel models

Both channels are coupled RLGC ladders written for ngspice and built again in scikit-rf from the same element values. You change a channel only in `model/channel.py`, then run `python -m model.channel` from the project root to rewrite `bench/channel_short.sp` and `bench/channel_long.sp`. The test suite fails when a netlist no longer matches the model.

## Structure

Each line section is a ladder of π cells that carries all of the loss and part of the delay, followed by one lossless T line per side (`rel=10`) that carries the rest of the delay. Every cell contains, per side:

- a series DC resistance, seven parallel R-L skin branches (corners 10 MHz to 41 GHz, four apart) and the self inductance, coupled to the other side with k = 0.12;
- a ground capacitance with six series R-C dielectric branches (corners 50 MHz to 51 GHz), and a coupling capacitance to the other side of 8 % of the odd-mode capacitance.

The skin branches are fitted so that the resistance follows hypot(Rdc, Rskin·sqrt(f / 1 GHz)) from 1 MHz to 20 GHz. The dielectric branches are fitted so that the conductance follows ω·C·tanδ over the capacitance of the whole line from 100 MHz to 20 GHz. The odd-mode impedance is 50 ohm (100 ohm differential) at high frequency.

| Channel | Section | Length | Delay (ladder + T line) | Cells | Rdc per side | Rskin at 1 GHz | tanδ |
|---|---|---|---|---|---|---|---|
| channel_short | pair | 3 cm | 150 + 51 ps | 30 | 13.77 ohm | 33.66 ohm | 0.02 |
| channel_long | board | 20 cm | 500 + 840 ps | 50 | 7.307 ohm | 54.81 ohm | 0.02 |
| channel_long | connector | lumped | 0.1 pF, 0.6 nH, 0.1 pF per side | | | | |
| channel_long | flex | 10 cm | 250 + 350 ps | 25 | 18.27 ohm | 109.6 ohm | 0.02 |

The resistances were scaled, one factor per channel, so that the scikit-rf SDD21 gives 3.0 and 14.0 dB at 1.2 GHz. The channels are board models, so they do not change with the chip corner.

A short cell is 5 ps of delay and a long cell 10 ps. The long ladder had 5 ps cells too, until the lane runs' cost note halved its cells, because it cost about 13 % of each long lane run's CPU. Its pulse error rose from 0.18 to 0.48 % and its ladder loss from 14.005 to 14.022 dB.

## Model

`model/channel.py` evaluates the series impedance and shunt admittance of each ladder from its element values and treats them as a uniform distributed line (the ladder is its discretisation). The odd-mode two-port in a 50 ohm reference gives SDD21 in a 100 ohm differential reference. `pulse_response` returns the differential receiver voltage for the pulse test by inverse FFT (1 ps step, 32768 points).

## Pulse test

The pulse test uses the same source and termination in `bench/channel.sp` and in the model.

| Item | Value |
|---|---|
| Source | 1 V differential EMF, 50 ohm per side |
| Pulse | 416.7 ps at 50 %, linear 40 ps edges (0 to 100 %), starting at 100 ps |
| Transmitter pad | tx_pad, 200 fF per side to ground |
| Receiver | rx_bench, 100 ohm differential and 250 fF per side to ground |

The loss rows use the same channels between plain 100 ohm differential source and load, with no pads.

## Bench results

Run `signoff sim CONFIG channel --corner tt` (schematic; the channels contain no chip devices). The figures below are from commit 3fc3eb2 (2026-12-21).

| Figure | Value | Limit |
|---|---|---|
| short_loss_db | 3.0011 | 2.8 to 3.2 |
| long_loss_db | 14.0222 | 13.7 to 14.3 |
| pulse_error_pct | 0.872 (short), 0.475 (long) | at most 5 |

The bench takes about 80 s of CPU time at one corner. The plot `doc/plots/channel_loss.png` is written by `bench/channel_post.py --plot` from the bench sweep.

## Limitations

Because the loss sits in a ladder shorter than the line, the ladder's odd-mode impedance rises below 1 GHz (the flex ladder reads 119, 74 and 61 ohm at 0.1, 1.2 and 5 GHz). The long channel therefore shows a ripple of about 1 dB near 0.3 GHz from reflections between its sections. ngspice and scikit-rf agree on it, so the pulse check still holds, but the ripple is a property of this model and not of a measured board.
