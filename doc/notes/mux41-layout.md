# tx_mux41 layout

tx_mux41 is drawn by `layout/tx_mux41.py` with klayout.db and the kit's sg13_lv_nmos and sg13_lv_pmos PCells. The script reads every device's nets, W and L from `spice/tx_mux41.sp` by name when it runs, so a change of width needs no edit of the script. The script itself fixes the floor plan: the order of the devices in five bands, the mirror axis of the select bands, and the phase and pulse rows and spines. Each other net gets one Metal3 row in each band it uses, packed from the left edge, and a Metal4 spine where it leaves the band. Because the nets come from the schematic, LVS checks how each device and wire is drawn, not an independent hand wiring. A device wider than 3 um is drawn as fingers of equal width.

## Floor plan

| Band (top to bottom) | Devices | Nets on its middle rows |
|---|---|---|
| dm select | the window NANDs, tree NANDs, NOR, output inverter and cross-coupled devices of dm on the left, the dmb copy mirrored on the right | p0, p2, p1, p3 |
| ck270 flops | r0, r1, c3 | ck270, ckb270 |
| pulses | the four pulse NANDs and their drivers | all eight phases |
| ck90 flops | r2, r3, c1 | ckb90, ck90 |
| dp select | the dp devices on the left, the dpb copy mirrored on the right | p3, p1, p2, p0 |

Each band has a vss rail with p taps at the bottom, the NMOS row, a block of middle rows, the PMOS row and a vdd rail with n taps in one NWell at the top. Every device terminal has its own Metal2 column, which goes to one Metal3 row per net. A net that leaves its band climbs a Metal4 spine. The vdd rails meet on a Metal1 strap at the left edge and the vss rails on one at the right edge. The clock, q, dm and dmb ports are labelled on their spines at the top edge, dp and dpb at the bottom edge, and vdd and vss on their straps.

The flop bands and the pulse band sit between the two select bands that they feed, so no retimed bit and no pulse crosses a select band. The phases reach only the pulse band and the flop bands. The middle rows sit between the NMOS and the PMOS gate contacts. Phases run one empty row apart, and pulses and the flop phases three empty rows apart. The spines on the block's axis are, from left to right: ck0, ckb180, ck90 and ckb270 1 um apart, then p0, p2, p1 and p3 2 um apart, then ck180, ckb0, ck270 and ckb90 1 um apart. A pulse falls while the next one rises, so only p2 and p1 lie side by side with opposite edges, and they are 2 um apart. Every pulse has one spine from the dm band to the dp band and one full-width row in each select band.

## Symmetry

| Kept | Not kept |
|---|---|
| dm and dmb, dp and dpb: devices, rows and spines are mirror images about the axis | um and umb, dm and dmb in the select bands sit on two rows of equal length, because their wires cross the axis |
| Every pulse has the same spine length and the same rows in the select bands | p0 and p3 spines sit 3 um from the axis, p1 and p2 1 um |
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

The pulse select of attempt 12 (`signoff run signoff/tx_mux41.toml -j 3` on commit 8da88de, 2026-12-21):

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | 340 devices and 18 ports match |
| Size | 134.96 x 79.70 um, 10756 um2 |
| Wiring capacitance, sum of all capacitors | 1030 fF |

The drawings of attempts 10 and 11 were also clean. Attempt 10, with wider pulse and window NANDs, measured 139.04 x 82.90 um with 1252 fF, and attempt 11, the same netlist as 12 with the data spines on the far side, 134.96 x 82.90 um with 1172 fF. The clocked-inverter select of attempt 9 measured 118.96 x 63.26 um with 778 fF (248 devices). The block grew because every flop has a second slave stage and a select band holds 80 devices instead of 64, and the pulse band was added.

Extracted wiring capacitance of the pulses, the phases and the nets of the select (same run, sum of all capacitors on the net):

| Net | fF | Net | fF |
|---|---|---|---|
| p0 | 44.1 | p1 | 37.9 |
| p2 | 39.1 | p3 | 46.3 |
| ck0 | 12.9 | ckb0 | 15.8 |
| ck90 | 38.8 | ckb90 | 36.1 |
| ck180 | 13.7 | ckb180 | 16.3 |
| ck270 | 37.5 | ckb270 | 38.7 |
| um | 19.0 | umb | 21.1 |
| up | 18.5 | upb | 18.9 |
| dm | 11.7 | dmb | 14.1 |
| dp | 13.1 | dpb | 12.7 |
| y0 | 28.0 | x0 | 44.4 |
| y1 | 50.3 | x1 | 29.2 |

The phases that clock flops carry about 24 fF more than ck0 and ck180, and tx_clkbuf's 90 and 270 chains are sized for it. p0 and p3 carry about 7 fF more than p1 and p2 for their longer stubs from the outer spines. The complement halves now lie within 2.4 fF of each other on um, dm and their dp counterparts. A retimed bit carries 20 to 50 fF, depending on how far its flop sits from its spine.

## Design failures met

**Coupling between neighbouring phases.** The first drawing put the eight phase rows and spines side by side at one pitch (0.5 um). Each phase then had 64 fF of coupling to each neighbouring phase out of 90 to 151 fF in all, and the two outer phases had one neighbour, so ck0 carried 90 fF and ck270 151 fF. A neighbour that switches the other way doubles that load. The first floor plan then ran the phases between vss shields at 1 um. The present one runs them 1 um apart with no shields, in an order where no phase lies beside its complement.

**Phase rows outside the gate contacts.** With the phase rows stacked across the NMOS pins, the rows under the pins were crossed by no signal stub and the rows above them by many, and the phases differed by up to 24 fF. The phase rows now lie between the NMOS and the PMOS gate contacts. Every phase drives as many NMOS gates as PMOS gates, so its stubs add up to the same length on any row, and signal rows were moved over the device rows (nets mostly on NMOS pins over the NMOS row), so that a signal stub crosses either every phase row or none. Reversing the phase order in the dp band and running every phase spine down to the lowest phase row brought ck0 and ck180 within 0.1 fF and ck90 and ck270 within 3.1 fF.

**Metal1 area of the via pads.** A 0.29 um square Metal1 pad on a 0.3 um wide device fell under the 0.09 um2 minimum area (M1.d, 36 places). The pads are now 0.35 um tall.

**Data spines on the far side.** The first drawing of the pulse select kept the spine rule of the clocked-inverter select, which put each complement bit (x, z) on the left. The pulse select takes the true bit into dm and dp on the left, so every retimed bit crossed the axis to reach its half. The halves then differed by 4 to 7 fF on um, dm and the tree nodes, and the dm/dmb skew reached 26.7 ps at ss_hot (attempt 11). Each data spine now sits on the side of the half that it feeds, which took 142 fF off the block and brought that skew to 12.6 ps (attempt 12).

**Floor plan of the first drawing.** The first drawing put both flop bands above the select bands and a vss shield row and spine on each side of every phase, with rows in the flop bands for phases that drive nothing there. It measured 118.96 x 93.26 um with 1203 fF of wiring, and its select nodes carried about 29 fF each. At ss_hot it left the shortest pulse at 0.536 UI and lost isolated bits in the lane. Removing one class of its extracted wiring at a time showed the select nodes, the outputs and the retimed bits as the costly nets, in that order (the note on tx_mux41 edge timing). The floor plan of attempt 9 followed, and the present one keeps its order of bands.

**Off-grid taps.** Taps spaced by dividing the band width fell off the 5 nm grid (Offgrid rules on every tap layer). Every shape is now snapped to 5 nm.
