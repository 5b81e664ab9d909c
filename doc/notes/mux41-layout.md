# tx_mux41 layout

tx_mux41 is drawn by `layout/tx_mux41.py` with klayout.db and the kit's sg13_lv_nmos and sg13_lv_pmos PCells. The script reads every device's nets, W and L from `spice/tx_mux41.sp` by name when it runs, so a change of width needs no edit of the script. The script itself fixes the floor plan: the order of the devices in four bands, the mirror axis of the select bands, and the phase rows and spines. Each other net gets one Metal3 row in each band it uses, packed from the left edge, and a Metal4 spine where it leaves the band. Because the nets come from the schematic, LVS checks how each device and wire is drawn, not an independent hand wiring. A device wider than 3 um is drawn as fingers of equal width.

## Floor plan

| Band (top to bottom) | Devices | Phases on its rows |
|---|---|---|
| dm select | dm select, buffer and cross-coupled devices on the left, the dmb copy mirrored on the right | all eight |
| ck270 flops | r0, r1, c3 | ck270, ckb270, three empty rows apart |
| ck90 flops | r2, r3, c1 | ckb90, ck90, three empty rows apart |
| dp select | dp select, buffer and cross-coupled devices on the left, the dpb copy mirrored on the right | all eight, in reverse order |

Each band has a vss rail with p taps at the bottom, the NMOS row, a block of phase rows, the PMOS row and a vdd rail with n taps in one NWell at the top. Every device terminal has its own Metal2 column, which goes to one Metal3 row per net. A net that leaves its band climbs a Metal4 spine. The vdd rails meet on a Metal1 strap at the left edge and the vss rails on one at the right edge. The clock, q, dm and dmb ports are labelled on their spines at the top edge, dp and dpb at the bottom edge, and vdd and vss on their straps.

The flop bands sit between the two select bands that they feed, so no retimed bit crosses a select band. The phase rows sit between the NMOS and the PMOS gate contacts, one empty row apart. The eight phase spines stand on the block's axis, 1 um apart, in the order ck0, ckb180, ck90, ckb270, ck180, ckb0, ck270, ckb90: each phase lies beside the phase of the same waveform and one a quarter period away, never beside its complement. Every phase has one spine of the same height and one full-width row in each select band, and ck90, ck270 and their complements one more in their flop band.

## Symmetry

| Kept | Not kept |
|---|---|
| dm and dmb, dp and dpb: devices, rows and spines are mirror images about the axis | um and umb, dm and dmb in the select bands sit on two rows of equal length, because their wires cross the axis |
| Every phase has the same spine and the same rows in the select bands | ck90 and ck270 (and complements) carry a row and stubs to three flops, which ck0 and ck180 do not |
| A signal stub that crosses the phase rows crosses all of them | x0..x3 and y0..y3 (and z1, z3, w1, w3) leave their flops over rows of different length |

The flop bands are not mirrored. Their outputs change while every select branch that they feed is closed, so the difference moves an arrival that has margin, not an edge of dm..dpb.

## Building and checking

```
make layout
signoff extract signoff/tx_mux41.toml tx_mux41
signoff run signoff/tx_mux41.toml --only drc,lvs,pex
make layout-plot
```

`make layout` writes `build/gds/tx_mux41.gds`. `signoff extract` writes the extracted netlist `build/extracted/tx_mux41.spice` in a few seconds.

## Results

Run on 2026-12-20 (`signoff run signoff/tx_mux41.toml` on the layout of commit cb967be, extracted).

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | 248 devices and 18 ports match |
| Size | 118.96 x 63.26 um, 7525 um2 |
| Wiring capacitance, sum of all capacitors | 778 fF |

Extracted wiring capacitance of the select nodes, the outputs and the phases (same run, sum of all capacitors on the net):

| Net | fF | Net | fF |
|---|---|---|---|
| sm | 21.6 | smb | 21.2 |
| sp | 22.8 | spb | 22.6 |
| ck0 | 40.2 | ckb0 | 44.2 |
| ck90 | 60.0 | ckb90 | 57.5 |
| ck180 | 42.6 | ckb180 | 44.3 |
| ck270 | 58.0 | ckb270 | 62.0 |

About 15 fF of each phase is to the phase of the same waveform beside it, which switches with it and so adds no delay, and about 15 fF to the phase a quarter period away. ck90 and ck270 and their complements carry about 15 fF more than ck0 and ck180, for their row and stubs in a flop band.

The block's row and the timing goals on the extracted netlist, and the lane with the extracted block, are in the note on tx_mux41 edge timing.

## Design failures met

**Coupling between neighbouring phases.** The first drawing put the eight phase rows and spines side by side at one pitch (0.5 um). Each phase then had 64 fF of coupling to each neighbouring phase out of 90 to 151 fF in all, and the two outer phases had one neighbour, so ck0 carried 90 fF and ck270 151 fF. A neighbour that switches the other way doubles that load. The first floor plan then ran the phases between vss shields at 1 um. The present one runs them 1 um apart with no shields, in an order where no phase lies beside its complement.

**Phase rows outside the gate contacts.** With the phase rows stacked across the NMOS pins, the rows under the pins were crossed by no signal stub and the rows above them by many, and the phases differed by up to 24 fF. The phase rows now lie between the NMOS and the PMOS gate contacts. Every phase drives as many NMOS gates as PMOS gates, so its stubs add up to the same length on any row, and signal rows were moved over the device rows (nets mostly on NMOS pins over the NMOS row), so that a signal stub crosses either every phase row or none. Reversing the phase order in the dp band and running every phase spine down to the lowest phase row brought ck0 and ck180 within 0.1 fF and ck90 and ck270 within 3.1 fF.

**Metal1 area of the via pads.** A 0.29 um square Metal1 pad on a 0.3 um wide device fell under the 0.09 um2 minimum area (M1.d, 36 places). The pads are now 0.35 um tall.

**Floor plan of the first drawing.** The first drawing put both flop bands above the select bands and a vss shield row and spine on each side of every phase, with rows in the flop bands for phases that drive nothing there. It measured 118.96 x 93.26 um with 1203 fF of wiring, and its select nodes carried about 29 fF each. At ss_hot it left the shortest pulse at 0.536 UI and lost isolated bits in the lane. Removing one class of its extracted wiring at a time showed the select nodes, the outputs and the retimed bits as the costly nets, in that order (the note on tx_mux41 edge timing). The present floor plan followed.

**Off-grid taps.** Taps spaced by dividing the band width fell off the 5 nm grid (Offgrid rules on every tap layer). Every shape is now snapped to 5 nm.
