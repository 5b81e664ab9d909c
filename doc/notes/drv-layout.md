# tx_drv layout

tx_drv is drawn by `layout/tx_drv.py` with klayout.db and the kit's nmos, rppd and ptap1 PCells. One cell holds one side: the main and post pull-up arrays (63 and 31 legs) and the main and post pull-down arrays (63 and 31 legs). Every leg is the unit leg of the schematic, a switch in series with a 1u x 7.9u rppd. The pull-up switch is 10u/0.13u, drawn as two 5 um fingers, and the pull-down switch is 3.4u/0.13u, drawn as two 1.7 um fingers. The legs of one binary group share their switch-to-rppd node on a strap of their own (for example `mup5_mid`), so every switch of a group has the same drain, gate and source, and every rppd of the group the same two ends. The group then reduces to one device of m=N in LVS, and the schematic keeps its group-level multipliers (m=N on the switch and the rppd), so the schematic lane costs what it did before the drawing.

## Floor plan

Each array is two rows of 47 legs with a dummy leg at each row end, so the cell has four rows, stacked with their mirror images about the rails:

| Band (bottom to top) | Contents |
|---|---|
| pad bus | Metal3 to TopMetal2, under a TopMetal2 plate that also covers the rppd rows next to it |
| pull-down row, lower | 47 legs and 2 dummies, rppd toward the pad bus, switch toward the rail |
| vss rail | Metal1 to TopMetal1, under the vss TopMetal1 plate |
| pull-down row, upper | mirror image of the lower row |
| pad bus | shared by the upper pull-down row and the lower pull-up row |
| pull-up row, lower | as the pull-down rows, on vs |
| vs rail | Metal1 to TopMetal1, under the vs TopMetal1 plate |
| pull-up row, upper | mirror image of the lower row |
| pad bus | top edge |

Inside one row a leg runs from its rail outward: the two source strips into the rail, the gate band (eleven Metal2 gate tracks 1 um apart and a vss track over a ptap between every two legs), the poly contact between the source strips, the switch, the strap band (eleven strap tracks 0.5 um apart), the rppd and the join to the pad bus. The legs sit on a 2.5 um pitch. A pull-down leg is 3.3 um shorter than a pull-up leg, because everything beyond its switch moves in with the shorter fingers, so the pull-down rows are 29.8 um long against 33.1 um.

The main straps run on Metal2 and the post straps on Metal4, and the two alternate across the band, so that no two neighbouring straps share a layer. A post strap steps up from Metal2 to Metal4 where the rows begin, and each of its legs reaches it through a via stack on the drain strip. The pad buses start on Metal3. Each leg's join is taken up to the bus through Metal1 and Metal2 under that leg only, because a bus drawn on Metal1 and Metal2 along the whole row added to the pad capacitance. The note on the return loss gives the effect of both.

The two rows of an array are filled as 47 pairs of places that are point-symmetric about the array centre (column c of one row with column 46 - c of the other). Each group of 2 to 32 legs takes N/2 pairs spread evenly along the row, largest group first, and the one-leg groups (mup0 and pup0, or mdn0 and pdn0) share the centre pair. Every group of two legs or more therefore has its centroid on the centre of its array, with half of its legs in each row.

The gate and strap tracks leave the rows on the left to Metal3 spines, one column per group, 1 um apart: the vss tie-off nearest the rows, then the eleven gates, then the eleven straps. A gate spine runs only between the two gate bands of its array. The pull-up and pull-down spines share columns, one set in each half of the cell. A TopMetal2 bar 8 um wide in the middle of the cell joins the three pad plates.

A dummy leg has its switch's drain, gate and source and both ends of its rppd on the vss track, so signoff drops it as a shorted dummy. Its source strips do not reach the rail.

| Port | Layer | Place |
|---|---|---|
| gmup0..gmup5, gpup0..gpup4 | Metal3 | on the gate spines, level with the vs rail |
| gmdn0..gmdn5, gpdn0..gpdn4 | Metal3 | on the gate spines, level with the vss rail |
| vs, vss | TopMetal1 | on the plates, near the left end of the rails |
| pad | TopMetal2 | on the bar, at the middle pad bus |

## Wiring resistance

The extraction is capacitance only, so the script computes the series resistance of the wiring and prints it. It counts the vias that it drew under one leg and takes the sheet and via resistances from the kit's typical interconnect file (`libs.tech/parasitics/itf/sg13g2_typ.itf`). Each figure has two parts. The shared part runs the whole array current from the farthest leg along the plate to the pin, which overstates a load spread over the row. The leg's own part (source strips, rail via stack, drain strip, pad join and pad via stack) is divided by 36, the fewest legs of one array that are on at the lowest calibrated code. The drain strip lies inside the leg on both arrays and is booked on the pad figure, so each path is the sum of two figures. The script exits non-zero when a path exceeds 0.5 ohm.

| Figure (`make layout`) | ohm |
|---|---|
| farthest leg to the pad pin | 0.273 |
| farthest leg to the vs pin | 0.137 |
| farthest leg to the vss pin | 0.137 |
| pull-up path, vs pin to pad pin | 0.411 |
| pull-down path, pad pin to vss pin | 0.411 |
| one leg's own wiring: source strips, drain strip, supply stack, pad stack | 1.66, 0.95, 0.75, 3.37 |

tx_lane carries the three figures as resistors between Vs and each driver's vs pin, between each pad pin and its pad, and between each vss pin and ground. The same values are in `model/blocks.py` (`WIRING_OHM`) and in the driver benches. When you change the drawing, copy the printed figures into all of them.

## Building and checking

```
make layout
signoff run -j 2 signoff/tx_drv.toml
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/plot.py build/gds/tx_drv.gds doc/plots/tx_drv_layout.png
```

## Results

From `signoff run -j 1 signoff/tx_drv.toml` at commit 7af4b43, 2026-12-22 (SIGNOFF PASS), extracted netlist:

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | match, 22 groups of switch and rppd, 8 dummy legs dropped |
| Size | 146.80 x 143.30 um, 21036 um2 |
| Wiring capacitance, sum of all capacitors | 2162 fF |
| Planted fault (one leg's rppd off its pad contact) | caught by lvs |

The row on the block, bench `bench/tb_drv_edge.sp`: one tx_drv driven by the schematic tx_predrv at code 48 (main 48, post 0) and k = 0, Vs 0.4 V through 1 ohm, the pad into 200 fF and 50 ohm to 0.2 V, with the lane's gate and pad routes and the wiring resistors above.

| Corner | Rise 20 to 80 % (ps) | Fall 20 to 80 % (ps) | Row figure (UI, at most 0.3) | Pad capacitance, every leg off (fF) |
|---|---|---|---|---|
| tt | 64.2 | 32.8 | 0.154 | 1673 |
| ss_hot | 80.2 | 39.8 | 0.193 | 1678 |
| ff_cold | 54.7 | 27.4 | 0.131 | 1670 |

The three corners took 241 s of wall time in that run, on one core. The first drawing, with the 10u pull-down switch, gave 0.257, 0.280 and 0.236 UI and 2107 to 2110 fF in the same bench (working tree over commit 61495a0).

The pad capacitance is taken from the driver's own admittance at 1.2 GHz, behind a probe source at its pad pin, so the bench's pad, route and termination are left out. The schematic tx_drv in the same bench (`signoff sim signoff/tx_drv.toml drv_edge --corner tt --schematic`) gives a rise of 47.3 ps, a fall of 25.8 ps (0.114 UI) and 1241 fF. Most of the capacitance is the switch drain and overlap capacitance of the 188 legs, which the pad reaches through each rppd. The drawing adds 432 fF, the pad wiring and the strap capacitance behind the rppds. The rise is slower than the fall in the schematic as well, and it is the edge that sets the row, with 36 % margin at ss_hot. The rise is still about twice the fall in the drawing, against the 1.5x that the Output stage asks of the pad edges, which this row does not judge.

Extracted wiring capacitance of the gate nets (same run, sum of all capacitors on the net), against the estimate of 20 um plus 4 um per leg that tx_lane places outside the block:

| Net | fF | Estimate outside (fF) | Net | fF |
|---|---|---|---|---|
| gmup0 | 16.0 | 4.8 | gpup0 | 12.6 |
| gmup1 | 24.6 | 5.6 | gpup1 | 24.9 |
| gmup2 | 38.8 | 7.2 | gpup2 | 39.6 |
| gmup3 | 51.8 | 10.4 | gpup3 | 50.5 |
| gmup4 | 63.7 | 16.8 | gpup4 | 59.8 |
| gmup5 | 72.6 | 29.6 | pad | 246.3 |

The pull-down gates come within 5 fF of the pull-up gates (gmdn0 15.8 fF and gmdn5 67.6 fF), because their tracks run the same length. Each gate track runs the full length of both rows, so the smallest groups carry about three times the estimated route in wiring (16.0 against 4.8 fF on gmup0). The pre-driver was sized for the estimate alone, so its group delays want a check against this netlist.

## Simulation cost

Magic extracts every finger of every leg, 392 switches a side with the dummies, where the schematic has 22 group devices a side. A lane with the extracted tx_drv on both sides therefore holds about 740 more PSP transistors than with the schematic. The extraction also gives every rppd body a net of its own that touches nothing but capacitors: 196 such nets carry 900 of the block's 1343 capacitors.

The table below was taken on the first drawing, with the 10u pull-down switch. The redrawn block has the same devices, and 1528 capacitors in place of 1343.

| tb_drv_edge at tt, one side, 2131 time points each | Row figure (UI) | Pad capacitance (fF) | CPU s |
|---|---|---|---|
| schematic tx_drv | 0.240 | 1624 | 4.8 |
| extracted tx_drv | 0.257 | 2109 | 80.7 |
| extracted, capacitors of the rppd body nets left out | 0.255 | 2074 | 21.4 |

The body nets cost three quarters of the extracted run and move its figures by under 2 %. Because the legs of a group are exactly in parallel on their strap, a netlist with the fingers of each group merged into one device of m=N and the body nets' capacitance moved to their neighbours would simulate the same circuit at about the schematic's cost. The last row was run by hand from the sign-off deck with those capacitors deleted, and is no sign-off figure.
