# tx_clkbuf layout

tx_clkbuf is drawn by `layout/tx_clkbuf.py` with klayout.db and the kit's sg13_lv_nmos, sg13_lv_pmos, ntap1 and ptap1 PCells. The script reads every transistor's nets, W and L from `spice/tx_clkbuf.sp` when it runs and refuses any element that is not a kit transistor, so the drawn block and its schematic cannot drift apart without LVS seeing it. A device wider than 3 um is drawn as fingers of equal width, and every width in the schematic is a whole number of 10 nm fingers.

Run it with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/tx_clkbuf.py build/gds/tx_clkbuf.gds`. It prints each chain's extent, the length of the output routes and the block's size (193.72 x 13.64 um, 2642 um2).

![tx_clkbuf layout](../plots/tx_clkbuf_layout.png)

## Floor plan

The four chains stand side by side in one band, in the order of the phase spines that they feed at the top of tx_mux41. Each chain is named by its input phase.

| Position (left to right) | Chain | Outputs | x (um) |
|---|---|---|---|
| 1 | 180 | ck0, ckb180 | 0.00 to 33.14 |
| 2 | 270 | ck90, ckb270 | 35.14 to 95.26 |
| 3 | 0 | ck180, ckb0 | 97.26 to 130.40 |
| 4 | 90 | ck270, ckb90 | 132.40 to 192.52 |

Within a chain the devices run from left to right as: the complement driver (PMOS, then NMOS, drawn mirrored), the input stage, the middle stage, the gate loads of the heavy chains, the divider inverter and its load, then the true driver (NMOS, then PMOS). The complement driver is the mirror image of the true driver, so ckb and ck leave the chain over equal wiring. The divider chain (270) has no load devices after its divider inverter and keeps their slot empty, so the chain pairs have the same spacing.

The band has the vss rail with p taps at the bottom, the NMOS row, five Metal3 rows, the PMOS row and the vdd rail with n taps in one NWell at the top. The rows from the NMOS side up carry the input phase, the input stage output (a), the middle node (b), the divider inverter output, and the two outputs of the chain. Every terminal has its own Metal2 column to its row.

| Port | Layer | Edge | Route |
|---|---|---|---|
| ck0 .. ck270, ckb0 .. ckb270 | Metal4 | top | 1.5 um of Metal3 from the outer drain strip of the driver PMOS, then a Metal4 spine to the edge, 7.22 um in all on every output |
| ck0_in .. ck270_in | Metal4 | bottom | Metal4 spine from the input row, left of the input stage |
| ckdiv | Metal4 | bottom | Metal4 spine from the divider row. The dummy divider outputs of the other chains run the same spine, unlabelled, to the same edge |
| vdd, vss | Metal1 | left end of each rail | |

The script checks that all eight output routes have the same length and stops otherwise.

## Schematic changes for the drawing

The drawn block keeps no wire loads. The 20 fF routes from tx_clkbuf to tx_mux41 (cw_ck*, cw_ckb*) are now estimated loads in the level above: `spice/tx_lane.sp`, the serialiser and handoff decks (the `clock_buffer` function in `model/blocks.py`), `bench/tb_ser.sp` and `bench/tb_mux41.sp`. The route from ckdiv to tx_clkdiv was already tx_clkdiv's own 10 fF (cw_ck inside that block), so it is not repeated. The 10 fF dummy routes are now drawn wires.

The 60 fF ideal capacitors on the three dummy divider outputs could not pass LVS. Each is now a gate load shaped like tx_clkdiv's clock input: an NMOS of 8.2 um with source and drain on vss and a PMOS of 12.4 um with source and drain on vdd, which are the summed NMOS and PMOS gate widths on tx_clkdiv's ck pin.

Four widths of the heavy chains were moved to the next width that splits into 10 nm fingers of at most 3 um: 5.29 to 5.3 um, 18.02 to 18.0 um and 31.88 to 31.9 um (each under 0.2 %). The input stage PMOS (12.17 um) was changed by the balance below.

## Balance

The chains were balanced on the schematic with the extracted tx_mux41. On the drawn block the heavy chains (90 and 270) ran early, and more on their rising edges than on their falling ones.

| Phase error at the tx_mux41 pins (ps), worst of the four heavy-chain outputs, rising / falling | tt | ss_hot |
|---|---|---|
| Schematic tx_clkbuf, extracted tx_mux41 | +1.2 / +1.9 | not run |
| Drawn tx_clkbuf as first drawn | -26.4 / -11.9 | -38.3 / -18.8 |
| Drawn, devices only (every wiring capacitor of tx_clkbuf removed) | -15.1 / -2.1 | not run |
| Drawn, balanced | +1.8 / +1.7 | +0.7 / -0.8 |

About 11 ps of the advance on both edges comes from the drawn wiring, which slows the weak light chains more than the heavy ones. The other 13 ps, on the rising edge only, comes with the drawn devices themselves: the same result came with fingers of up to 8 um, so it does not depend on the finger width.

Load was tried first, on the heavy chains only, at tt. Every load moved both edges of the outputs by nearly the same amount, so load alone cannot take a rising edge 26 ps early and a falling edge 12 ps early back to their places.

| Load on both heavy chains (tt) | Rising edge moved (ps) | Falling edge moved (ps) |
|---|---|---|
| 10 fF on a | +4.8 | +4.8 |
| 10 fF on b | +2.2 | +2.8 |
| 5 um PMOS gate on each output | +1.1 | +1.0 |
| 5 um NMOS gate on each output | +1.0 | +1.5 |
| 4 um PMOS gate on a | +2.8 | +2.7 |
| 4 um NMOS gate on b | +1.6 | +1.8 |
| 10 um off NMOS drain on a | +4.2 | +4.1 |
| 10 um off PMOS drain on b | +1.6 | +1.9 |

The rising output follows the input stage's PMOS, so the difference between the edges was taken out there: the input stage PMOS of the heavy chains went from 12.17 to 8.5 um. In a trial at 7.5 um the rising edge came 15 ps later and the falling edge 2 ps earlier. The common advance was then taken up by gate loads on the heavy chains' inner nodes, an NMOS to vss and a PMOS to vdd on each node: 7 um each on a (xla90, xla270) and 9 um each on b (xlb90, xlb270). Gate loads track the gates of the chains over supply and temperature, where a narrower stage would not. The light chains are unchanged.

## Testbench

`bench/tb_clkbuf.sp` feeds the four bench phases at 600 MHz through 100 ohm with 50 ps edges, started as they stand just before ck0 rises (ck180_in and ck270_in high, ck0_in and ck90_in low). tx_clkbuf drives 20 fF of route on each phase and the extracted tx_mux41, whose q inputs carry the word 0x0086 behind 200 ohm, launched 100 ps after the ck180 bench edge as in tb_mux41. Its outputs carry the 20 fF routes and both pre-drivers with their tx_drv arrays at code 48 and k = 13, as in tb_mux41, so that tx_mux41 switches as in operation. The schematic tx_clkdiv hangs on ckdiv and leaves reset at 1.2 ns.

The transient runs to 8.2 ns. The phase error is measured as in tb_mux41: the place of each phase is ck0's first rising edge after 3 ns plus one UI per quarter period (ck90 and ckb270 one UI, ck180 and ckb0 two), and half a period more for the falling edge. Each edge is measured in two periods and the larger error is printed. An edge that cannot be measured prints 1000 ps.

| Figure | Meaning |
|---|---|
| phase_rise_err_{phase}_ps, phase_fall_err_{phase}_ps | The larger error of that phase's edge over two periods, signed |
| phase_err_max_ps | The largest of the sixteen in magnitude, the row (at most 5 ps) |
| energy_clkbuf_pj | Charge from the supply of tx_clkbuf and tx_clkdiv over the two periods from ck0's first rising edge after 3 ns, times the supply, per bit (8 bits). A failed integral prints 1000 pJ |

## Results

Every figure below is from the drawn and extracted tx_clkbuf and tx_mux41.

| Phase error (ps), rising / falling | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ck0 | -0.3 / -0.7 | 0.0 / -1.2 | 0.0 / +0.3 | 0.0 / +0.2 | -0.2 / -0.2 | 0.0 / -1.2 | 0.0 / +0.3 |
| ck90 | +1.2 / +1.2 | -0.1 / -0.6 | +1.4 / +3.1 | +1.5 / +0.7 | +0.1 / +2.7 | -0.1 / -0.6 | +1.4 / +3.1 |
| ck180 | +0.3 / -0.2 | +0.5 / -0.6 | +0.3 / +0.6 | +0.5 / +0.7 | +0.3 / +0.2 | +0.5 / -0.6 | +0.3 / +0.6 |
| ck270 | +1.1 / +1.2 | -0.3 / -0.8 | +1.4 / +3.0 | +1.4 / +0.7 | +0.1 / +2.6 | -0.3 / -0.8 | +1.4 / +3.0 |
| ckb0 | +1.2 / +1.4 | +1.8 / +1.5 | +1.0 / +1.8 | +1.7 / +2.7 | +1.2 / +1.7 | +1.8 / +1.5 | +1.0 / +1.8 |
| ckb90 | +1.6 / +1.4 | +0.5 / -0.3 | +1.7 / +3.2 | +2.0 / +0.9 | +0.5 / +2.9 | +0.5 / -0.3 | +1.7 / +3.2 |
| ckb180 | +1.4 / +1.6 | +2.1 / +1.8 | +1.1 / +1.9 | +1.9 / +2.9 | +1.4 / +1.9 | +2.1 / +1.8 | +1.1 / +1.9 |
| ckb270 | +1.8 / +1.7 | +0.7 / -0.2 | +1.8 / +3.4 | +2.2 / +1.2 | +0.7 / +3.2 | +0.7 / -0.2 | +1.8 / +3.4 |
| phase_err_max_ps (at most 5) | 1.75 | 2.08 | 3.44 | 2.93 | 3.20 | 2.08 | 3.44 |
| energy_clkbuf_pj | 0.724 | 0.648 | 0.815 | 0.650 | 0.674 | 0.648 | 0.815 |

The three locked corners come from `signoff run -j 2 signoff/tx_clkbuf.toml`, run on 22 December 2026 with the netlists in this commit. The four crossed corners come from `signoff sim CONFIG clkbuf --corner ss_cold,ff_hot,ss_bcs,ff_wcs -j 2`, where CONFIG is a copy of `signoff/tx_clkbuf.toml` with the four crossings of the crossed-corner configuration (slow devices at -40 C and 1.14 V, fast devices at 85 C and 1.14 V, slow devices with best-case passives, fast devices with worst-case passives) and a tt corner, which a configuration of kind analog must hold. Every crossed corner passes. ss_bcs repeats ss_hot and ff_wcs repeats ff_cold exactly, because neither block has a resistor, MIM capacitor or bipolar for the passive corners to move.

The balance costs energy. With tx_clkdiv running, the drawn block took 0.697 pJ/bit at tt before the balance and takes 0.724 pJ/bit after it, over the 0.7 pJ/bit that the clock budget allows with tx_clkdiv (the same deck, its tt netlists of both drawings run by hand).

At the fast corners the heavy chains' falling edges come up to 3.4 ps late, against under 1 ps at ss_hot, so the worst corners are ff_cold and ff_wcs.

## Sign-off

| Check | Result |
|---|---|
| DRC | 0 errors on both cells |
| LVS | tx_clkbuf and tx_mux41 match |
| tx_clkbuf.wiring_fF | 153.3 fF |
| Row phase_error (at most 5 ps) | 1.75 ps at tt, 2.08 ps at ss_hot, 3.44 ps at ff_cold |
| Fault clkbuf_finger_width | caught by LVS |

The fault `tests/faults/clkbuf_finger_width.patch` gives the PCell one finger's width where it takes the total width, so every multi-finger transistor is drawn too narrow. LVS catches it.

`signoff run -j 2 signoff/tx_clkbuf.toml` ends in SIGNOFF PASS. It took 2 min 0 s of wall time and 3 min 7 s of CPU on a shared machine, with the three bench runs taking 114 s side by side. One bench run alone takes 63 s of CPU at tt, 61 s at ss_hot and 72 s at ff_cold (ngspice timed by hand on the decks of that run).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first drawing of the heavy chains would not build: 31.88 um asked for 797 fingers | The schematic widths were not whole 10 nm fingers of at most 3 um | Widths moved by under 0.2 % to the next width that splits (see above), and the script now stops when a width finds no split within eight extra fingers |
| DRC M4.c1 at every port spine | The Metal4 spine stopped at the Via3 centre, with no endcap | The spine runs 0.15 um past the via |
| Heavy chains 26 ps (rising) and 12 ps (falling) early at tt on the drawn block, 38 and 19 ps at ss_hot | The drawn wiring slows the light chains more, and the drawn devices make the heavy chains' rising edge faster still | Input stage PMOS of the heavy chains narrowed for the difference between the edges, gate loads on a and b for the rest (Balance) |
