# Return loss

The return_loss bench gives the transmitter's differential return loss at the pads against 100 ohm. It takes the held PU and PD codes of each profile from the logic's calibration against the model at the corner, splits them into main and post legs for the profile's k as tx_deemph does, and runs a small-signal `.ac` analysis of both driver sides from 10 MHz to 2.4 GHz in 10 MHz steps. The project row asks for at least 10 dB up to 1.2 GHz at every corner.

## Circuit

The deck holds what tx_lane places around the drivers, read from `spice/tx_lane.sp` at every run: both tx_predrv and tx_drv instances, tx_vreg with its decap, the estimated gate, pad and data routes, and the wiring resistances between Vs, the pads, ground and each tx_drv. The clock and serialiser blocks are left out, together with every route that reaches only them. The pre-driver inputs are DC levels, and each pad is its 200 fF. tx_drv is its extracted netlist once its layout key is in the sign-off configuration, and its schematic until then. The bench prints `tx_drv_extracted` (1 or 0) and names the source in its log.

| Setting | Long profile | Short profile |
|---|---|---|
| Swing code | 27 | 11 |
| k | LONG_K from tx_regs | 0 |
| Data states | held at 1 and held at 0, the post bit equal to the main bit | the same |
| Regulator | on at the profile's code from vref, bleed off | the same |
| hs_en, park | high, low (park only where tx_lane has it) | the same |

A bench that meets a tx_lane port which reaches the driver sides and which it does not drive fails with the port's name, so a new input of tx_predrv cannot float unnoticed.

## Port

The port is one AC source of 1 V in series with 100 ohm, connected from outn to outp. Its resistor also sets the operating point, because it terminates the pads at DC exactly as the receiver's 100 ohm does. With Vd the AC voltage from outp to outn, the bench computes the impedance into the pads and the reflection against the reference.

| Quantity | Definition |
|---|---|
| Zdiff | 100 x Vd / (1 - Vd) |
| SDD22 | (Zdiff - 100) / (Zdiff + 100) |
| Return loss | -20 log10 \|SDD22\| |
| return_loss_db | the lowest return loss from 10 MHz to 1.2 GHz over both profiles and both data states |

Each case also prints its own return loss (`return_loss_db_long_1` and so on), the frequency of its worst point, \|Zdiff\| at 10 MHz, Vs at the operating point, and `side_ff`, the shunt capacitance of one side taken from the admittance at 1.2 GHz. The bench writes `sdd22_PROFILE_STATE.csv` (frequency and \|SDD22\| in dB) and `return_loss.json` into its own folder.

## Running it

You run one corner with

```
signoff sim -j 1 --out RUN signoff/tahven.toml return_loss --corner tt
```

and plot the three corners for the datasheet with

```
.venv/bin/python -m model.return_loss RUN_TT RUN_SS_HOT RUN_FF_COLD --output doc/plots/return_loss.png
```

which draws the worst case of each corner, or every case with `--every-case`, against the -10 dB line and the 1.2 GHz mark.

## Results

The runs below used the schematic tx_drv with the 10u pull-down switch, with the routes and wiring resistances already in tx_lane, on the working tree of 2026-12-22 before tx_drv's layout key went into the sign-off configuration. Each corner was run with the command above. Both data states give the same figure to 1e-9 dB, because side n is side p with its data swapped.

| Corner | Held codes long, short | Long | Short | return_loss_db | \|Zdiff\| at 10 MHz, long, short | side_ff at 1.2 GHz, long, short | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 46/44, 44/44 | 11.68 dB | 11.44 dB | 11.44 dB at 1.2 GHz | 101.1, 130.4 ohm | 1475, 1519 fF | 0.66 |
| ss_hot | 52/49, 49/48 | 11.87 dB | 11.57 dB | 11.57 dB at 1.2 GHz | 102.2, 143.0 ohm | 1440, 1492 fF | 0.69 |
| ff_cold | 41/40, 40/40 | 11.54 dB | 11.32 dB | 11.32 dB at 1.2 GHz | 99.2, 117.7 ohm | 1504, 1546 fF | 0.66 |

The row is met on the schematic at every corner, with about 1.3 dB to spare. The CPU minutes include both calibrations against the model.

### First drawing of tx_drv

The first drawing, with the 10u pull-down switch, missed the row at every corner. These figures come from the CI run of commit 46079e2 (extracted tx_drv, merged netlist).

| Corner | Long | Short | return_loss_db | side_ff at 1.2 GHz, long, short |
|---|---|---|---|---|
| tt | 8.88 dB | 9.05 dB | 8.88 dB at 1.2 GHz | 2157, 2096 fF |
| ss_hot | 9.17 dB | 9.28 dB | 9.17 dB at 1.2 GHz | 2073, 2028 fF |
| ff_cold | 8.56 dB | 9.02 dB | 8.56 dB at 1.2 GHz | 2258, 2102 fF |

The extraction added 540 to 750 fF to each side, and 10 dB at 1.2 GHz needs about 1.8 pF a side, pad included. Hand runs of that drawing with classes of capacitors deleted showed that the wiring alone could give at most about 10.8 dB at tt, so the leg itself had to lose capacitance. The pull-down switch is now 3.4u (ng=2, the same rppd) in every array and in the replica (Tahven lane architecture, Output stage).

### Redrawn tx_drv

Three attempts were made on the drawing, each built on the one before. Every figure comes from `signoff sim -j 1 signoff/tahven.toml return_loss --corner X` in a run folder of its own, on the extracted tx_drv (merged netlist) at the commit named. The wiring resistors come from tx_lane as it stood (0.240 ohm on the pad and 0.137 ohm on each supply), which is 0.033 ohm under the pad figure that the last drawing prints.

| Attempt | Change to the drawing | tt | ss_hot | ff_cold | side_ff at 1.2 GHz, ff_cold, long, short |
|---|---|---|---|---|---|
| 1 (commit 1f5b399) | Pull-down legs drawn with the 3.4u switch, and the pull-down rows 3.3 um shorter | 10.34 dB | 10.39 dB | 9.76 dB | 1901, 1747 fF |
| 2 (working tree over 1f5b399) | Pad buses start on Metal3, with Metal1 and Metal2 only under each leg | not run | not run | 9.87 dB | 1874, 1720 fF |
| 3 (commit e3f4329) | Post straps raised to Metal4, so that no two neighbouring straps share a layer | 10.67 dB | 10.89 dB | 10.47 dB | 1721, 1696 fF |

The row is met at every corner with the third attempt. Every case is still worst at 1.2 GHz, and the long profile at ff_cold is the lowest, 10.47 dB (the short profile gives 10.57 dB there). The held codes from the model's calibration were 46/47 and 44/46 at tt, 52/52 and 49/52 at ss_hot, and 41/42 and 40/42 at ff_cold (long and short profile), and each corner took about 0.6 CPU minutes. The pull-up and pull-down paths of the drawing are 0.411 ohm each, against 0.377 ohm for the first drawing and the limit of 0.5 ohm (Tahven lane architecture, Layout).

The long profile at ff_cold lost most with the first attempt, because its main code leaves the 32-leg group off. An off group's strap is tied to the pad only through its rppds, so everything that the strap couples to loads the pad, and the 32-leg strap ran next to the 16-leg post strap on Metal2 0.3 um away for the whole row (47.6 fF between the two, the largest coupling in the block). Raising the post straps cut the gap between the long and short profile at ff_cold from 154 to 25 fF.

### Where the capacitance sits

The extracted netlist was split by the nets that each capacitor joins, and the bench's deck (ff_cold, long profile, data state 1) was rerun by hand with one class of capacitors deleted at a time. The rows give the sum of each class in the merged netlist and the return loss without it.

| Capacitors of the extracted tx_drv | Attempt 2 | Return loss without them | Attempt 3 | Return loss without them |
|---|---|---|---|---|
| none deleted | | 9.87 dB | | 10.47 dB |
| pad net to vss and the substrate | 227 fF | 10.87 dB | 227 fF | 11.59 dB |
| group straps (mid nets) to each other | 670 fF | 11.21 dB | 389 fF | 11.10 dB |
| group straps to vs and vss, the PCell's drain to source included | 331 fF | 10.88 dB | 361 fF | 11.75 dB |
| every capacitor | | 14.23 dB | | 14.23 dB |

Starting the pad buses on Metal3 took only 6 fF off the pad net's sum to vss (233 to 227 fF) for its 0.11 dB, so most of that capacitance is not in the lower bus metals. On the last drawing the pad net to vss costs 1.1 dB, the strap coupling 0.6 dB and the straps to the supplies 1.3 dB. If the row needs more margin, the main straps can be spread as well, because the shorter pull-down rows leave room for a wider pitch on Metal2.

## What limits it

Every case is worst at the band edge, 1.2 GHz, where the capacitance on each pad dominates. Most of it is tx_drv's own legs: every leg's rppd connects to the pad, and behind it sit the switch's junction and gate capacitance, a few ps away. Hand runs of the short-profile deck at tt, each with one change, show the shares.

| Deck (short profile, tt, schematic) | Return loss at 1.2 GHz | \|Zdiff\| at 10 MHz | side_ff |
|---|---|---|---|
| As the bench runs it | 11.44 dB | 130.5 ohm | 1519 fF |
| Without the 200 fF pads | 12.56 dB | 130.4 ohm | 1319 fF |
| Vs from an ideal source in place of tx_vreg | 11.53 dB | 99.6 ohm | 1501 fF |

The pads cost about 1.1 dB, the regulator about 0.1 dB at 1.2 GHz. At low frequency the regulator's output impedance is in series with the differential path, because the static current runs from Vs through one pull-up and the other pull-down. At swing code 11 it raises \|Zdiff\| to 118 to 143 ohm at 10 MHz, and the short profile's return loss has a second low of 16.2, 15.0 and 17.9 dB (tt, ss_hot, ff_cold) between 10 and 30 MHz, before the decap takes over. At code 27, with twice the load current, it adds only about 1 ohm.

## Failures met

Clock routes left floating. tx_lane gained 20 fF routes on the eight buffered phases. With tx_clkbuf and tx_mux41 left out, those capacitors were the only elements on their nodes, so every operating point met a singular matrix, failed gmin and source stepping, and was rescued only by ngspice's transient operating point. The bench now keeps a resistor or capacitor of tx_lane only when it reaches a kept block or a bench node, directly or through other kept routes.

Slow operating point with the extracted driver. The extracted tx_drv holds each finger as its own device, about 660 transistors a side, and each operating point took 30 s with the Sparse solver, so one corner took about 6 CPU minutes. With `.option klu` it takes about 4 s, and the swept values agree to 1e-11 V. KLU's first Newton step met a singular matrix at a PSP noise node, so the deck also sets `noopiter` and goes straight to gmin stepping. A corner now takes under 1 CPU minute with either netlist.
