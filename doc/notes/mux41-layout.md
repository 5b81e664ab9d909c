# tx_mux41 layout

tx_mux41 is drawn by `layout/tx_mux41.py` with klayout.db and the kit's sg13_lv_nmos and sg13_lv_pmos PCells. The script reads every device's nets, W and L from `spice/tx_mux41.sp` by name when it runs, so a change of width needs no edit of the script. The script itself fixes the floor plan: the order of the devices in five bands, the mirror axis of the select bands, and the phase and pulse rows and spines. Each other net gets one Metal3 row in each band it uses, packed from the left edge, and a Metal4 spine where it leaves the band. Because the nets come from the schematic, LVS checks how each device and wire is drawn, not an independent hand wiring. A device wider than 3 um is drawn as fingers of equal width.

## Floor plan

| Band (top to bottom) | Devices | Nets on its middle rows |
|---|---|---|
| dm select | the window NANDs, tree NANDs, NOR, output inverter and cross-coupled devices of dm on the left, the dmb copy mirrored on the right | vss, p0, vss, p2, vss, p1, vss, p3, vss |
| ck270 flops | r0, r1, c3 | ck270, ckb270 |
| pulses | the four pulse NANDs and their drivers | all eight phases |
| ck90 flops | r2, r3, c1 | ckb90, ck90 |
| dp select | the dp devices on the left, the dpb copy mirrored on the right | vss, p3, vss, p1, vss, p2, vss, p0, vss |

A select half holds, from its outer edge to the axis, the window NAND of window 0, the tree NAND of windows 0 and 2, the window NAND of window 2, the NOR, the window NAND of window 1, the tree NAND of windows 1 and 3, the window NAND of window 3, the output inverter and the cross-coupled devices. Each tree NAND therefore sits between its two windows and the NOR between the two trees, so the four window outputs (am0 to am3) run over about the same length, and so do the two tree outputs.

Each band has a vss rail with p taps at the bottom, the NMOS row, a block of middle rows, the PMOS row and a vdd rail with n taps in one NWell at the top. Every device terminal has its own Metal2 column, which goes to one Metal3 row per net. A net that leaves its band climbs a Metal4 spine. The vdd rails meet on a Metal1 strap at the left edge and the vss rails on one at the right edge. The q, dm and dmb ports are labelled on their spines at the top edge, dp and dpb at the bottom edge, and vdd and vss on their straps. The eight phase ports are labelled on Metal5 wires that leave their spines across the middle of the pulse band, ck0, ckb180, ck90 and ckb270 to the left and the others to the right, 2 um apart. Each wire runs from 5 um off the axis to 18 um past the side of the pulse band (40.2 um off the axis), so all eight have the same length.

The flop bands and the pulse band sit between the two select bands that they feed, so no retimed bit and no pulse crosses a select band. The phases reach only the pulse band and the flop bands, and every phase spine runs from the highest to the lowest phase row, so no phase spine runs over or beside a select band. The middle rows sit between the NMOS and the PMOS gate contacts. Phases run one empty row apart, and the flop phases three empty rows apart. In a select band the pulses lie 2 um apart with a grounded Metal3 shield midway between them and one 1 um outside each outer pulse, and each shield is tied to the vss strap at the right edge.

Above the PMOS row of a select band, the rows of the tree outputs (bm02 with bmb02, then bm13 with bmb13) and of the nets that cross the axis (um, umb, then dm, dmb) lie outside all other rows, each pair after an empty row. The tree outputs then lie beside no window output, and um and dm see only umb and dmb. The gate column of the last device of each window NAND, and of every tree NAND device, lies 1 um from the next device's first strip instead of 0.5 um. The spines on the block's axis are, from left to right: ck0, ckb180, ck90 and ckb270 1 um apart, then p0, p2, p1 and p3 2 um apart, then ck180, ckb0, ck270 and ckb90 1 um apart. A pulse falls while the next one rises, so only p2 and p1 lie side by side with opposite edges, and they are 2 um apart. Every pulse has one spine from the dm band to the dp band and one full-width row in each select band.

## Symmetry

| Kept | Not kept |
|---|---|
| dm and dmb, dp and dpb: devices, rows and spines are mirror images about the axis, every true bit's spine on the left | um and umb, dm and dmb in the select bands sit on two neighbouring rows of equal length, because their wires cross the axis |
| Every pulse has the same spine length, the same rows in the select bands and a shield 1 um away on each side | p0 and p3 spines sit 3 um from the axis, p1 and p2 1 um |
| Every phase drives one pulse NAND input in the pulse band | ck90, ck270 and their complements also drive three flops each, which ck0 and ck180 do not |
| A signal stub that crosses the middle rows crosses all of them | x0..x3 and y0..y3 (and z1, z3, w1, w3) leave their flops over rows of different length |

The flop bands are not mirrored. Their outputs change while every window NAND that they feed has its pulse low, so the difference moves an arrival that has margin, not an edge of dm..dpb.

## Building and checking

```
make layout
signoff extract signoff/tx_mux41.toml tx_mux41
signoff run signoff/tx_mux41.toml --only drc,lvs,pex
make layout-plot
```

`make layout` writes `build/gds/tx_mux41.gds`. `signoff extract` writes the extracted netlist `build/extracted/tx_mux41.spice` in a few seconds.

## Results

The pulse select of attempt 15 (`signoff run signoff/tx_mux41.toml -j 3` on the working copy of 22 December 2026, SIGNOFF PASS):

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | match |
| Size | 151.28 x 87.90 um, 13298 um2 |
| Wiring capacitance, sum of all capacitors | 1135 fF |

Attempt 12 measured 134.96 x 79.70 um with 1030 fF. The select bands grew by 16 um in width for the wider gaps after the window and tree NANDs, and by 3 to 4 um in height for the shields and the outside rows. The drawings of attempts 10 and 11 were also clean. Attempt 10, with wider pulse and window NANDs, measured 139.04 x 82.90 um with 1252 fF, and attempt 11, the same netlist as 12 with the data spines on the far side, 134.96 x 82.90 um with 1172 fF. The clocked-inverter select of attempt 9 measured 118.96 x 63.26 um with 778 fF (248 devices).

Extracted wiring capacitance of the pulses, the phases and the nets of the select (same run, sum of all capacitors on the net, attempt 12 in brackets):

| Net | fF | Net | fF |
|---|---|---|---|
| p0 | 56.0 (44.1) | p1 | 55.3 (37.9) |
| p2 | 56.5 (39.1) | p3 | 58.2 (46.3) |
| ck0 | 13.1 (12.9) | ckb0 | 15.4 (15.8) |
| ck90 | 38.4 (38.8) | ckb90 | 36.2 (36.1) |
| ck180 | 14.0 (13.7) | ckb180 | 16.0 (16.3) |
| ck270 | 37.1 (37.5) | ckb270 | 38.6 (38.7) |
| am0 | 10.0 (12.1) | am1 | 11.1 (16.1) |
| am2 | 9.2 (13.8) | am3 | 8.4 (13.5) |
| bm02 | 13.6 (17.6) | bm13 | 12.2 (12.5) |
| um | 28.7 (19.0) | umb | 29.0 (21.1) |
| up | 31.0 (18.5) | upb | 31.2 (18.9) |
| dm | 19.5 (11.7) | dmb | 19.6 (14.1) |
| dp | 22.4 (13.1) | dpb | 22.6 (12.7) |
| y0 | 26.5 (28.0) | x0 | 45.9 (44.4) |
| y1 | 43.3 (50.3) | x1 | 21.9 (29.2) |

Every phase keeps its load of attempt 12 within 0.4 fF. The pulses carry 12 to 17 fF more for their shields, and all four now lie within 2.9 fF. um, dm and their dp counterparts carry 8 to 13 fF more for the stubs to their outside rows, and each lies within 0.3 fF of its complement.

## Design failures met

**Coupling between neighbouring phases.** The first drawing put the eight phase rows and spines side by side at one pitch (0.5 um). Each phase then had 64 fF of coupling to each neighbouring phase out of 90 to 151 fF in all, and the two outer phases had one neighbour, so ck0 carried 90 fF and ck270 151 fF. A neighbour that switches the other way doubles that load. The first floor plan then ran the phases between vss shields at 1 um. The present one runs them 1 um apart with no shields, in an order where no phase lies beside its complement.

**Phase rows outside the gate contacts.** With the phase rows stacked across the NMOS pins, the rows under the pins were crossed by no signal stub and the rows above them by many, and the phases differed by up to 24 fF. The phase rows now lie between the NMOS and the PMOS gate contacts. Every phase drives as many NMOS gates as PMOS gates, so its stubs add up to the same length on any row, and signal rows were moved over the device rows (nets mostly on NMOS pins over the NMOS row), so that a signal stub crosses either every phase row or none. Reversing the phase order in the dp band and running every phase spine down to the lowest phase row brought ck0 and ck180 within 0.1 fF and ck90 and ck270 within 3.1 fF.

**Metal1 area of the via pads.** A 0.29 um square Metal1 pad on a 0.3 um wide device fell under the 0.09 um2 minimum area (M1.d, 36 places). The pads are now 0.35 um tall.

**Data spines on the far side.** The first drawing of the pulse select kept the spine rule of the clocked-inverter select, which put each complement bit (x, z) on the left. The pulse select takes the true bit into dm and dp on the left, so every retimed bit crossed the axis to reach its half. The halves then differed by 4 to 7 fF on um, dm and the tree nodes, and the dm/dmb skew reached 26.7 ps at ss_hot (attempt 11). Each data spine now sits on the side of the half that it feeds, which took 142 fF off the block and brought that skew to 12.6 ps (attempt 12).

**Floor plan of the first drawing.** The first drawing put both flop bands above the select bands and a vss shield row and spine on each side of every phase, with rows in the flop bands for phases that drive nothing there. It measured 118.96 x 93.26 um with 1203 fF of wiring, and its select nodes carried about 29 fF each. At ss_hot it left the shortest pulse at 0.536 UI and lost isolated bits in the lane. Removing one class of its extracted wiring at a time showed the select nodes, the outputs and the retimed bits as the costly nets, in that order (the note on tx_mux41 edge timing). The floor plan of attempt 9 followed, and the present one keeps its order of bands.

**Pulse rows beside the select rows.** The pulse rows of a select band were the middle rows, and the first signal row above them lay 0.82 um from p3. In the dm band that row carried am0 and dm, so p3, which falls as window 0 opens, coupled 2.26 fF into am0 and 0.98 fF into dm (0.16 fF into dmb). Grounded shields now lie beside every pulse row.

**Uneven window outputs.** On the extracted block of attempt 12 the four window NAND outputs carried 12.1, 16.1, 13.8 and 13.5 fF, and am2 had 2.63 fF to its own tree output against 0.60 fF for am0. The causes were the order of the devices (am0 and am1 ran 33 and 36 um to their tree, am2 and am3 19 and 22 um), the gate column of each window NAND's last device 0.5 um from the next window's output, and tree outputs on rows beside the window outputs. The present order, the wider gaps and the outside rows bring them to 10.0, 11.1, 9.2 and 8.4 fF, with 0.66 to 1.99 fF to the tree.

**Spine on the wrong side.** A change of the device order moved the average column of y1 to the right of the axis, and the spine search then put y1's spine on the right and x1's on the left, so y1 and x1 crossed the axis and the halves differed by 4 fF on am1. The search for a true bit's spine now looks only on the left.

**Phase port wires to the edge.** Metal5 port wires from the spines to the block's edges added 1.4 to 2.0 fF to every phase. The light chains of tx_clkbuf, about a third of the heavy ones, slowed the more, and the heavy phases came 2 to 9 ps early at ss_hot. The wires now end 18 um past the pulse band, which keeps every phase within 0.4 fF of its load on the drawing of attempt 12.

**Off-grid taps.** Taps spaced by dividing the band width fell off the 5 nm grid (Offgrid rules on every tap layer). Every shape is now snapped to 5 nm.
