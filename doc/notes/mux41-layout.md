# tx_mux41 layout

tx_mux41 is drawn by `layout/tx_mux41.py` with klayout.db and the kit's sg13_lv_nmos and sg13_lv_pmos PCells. The script reads every device's nets, W and L from `spice/tx_mux41.sp` by name when it runs, so a change of width needs no edit of the script. The script itself fixes the floor plan: the order of the devices in four bands, the mirror axis of the select bands, and the phase rows and spines. Each other net gets one Metal3 row in each band it uses, packed from the left edge, and a Metal4 spine where it leaves the band. Because the nets come from the schematic, LVS checks how each device and wire is drawn, not an independent hand wiring. A device wider than 3 um is drawn as fingers of equal width.

## Floor plan

| Band (top to bottom) | Devices | Phases on its rows |
|---|---|---|
| ck270 flops | r0, r1, c3 | ck270, ckb270, and ck0, ckb0 driving nothing |
| ck90 flops | r2, r3, c1 | ck90, ckb90, and ck180, ckb180 driving nothing |
| dm select | dm select, buffer and cross-coupled devices on the left, the dmb copy mirrored on the right | all eight |
| dp select | dp select, buffer and cross-coupled devices on the left, the dpb copy mirrored on the right | all eight, in reverse order |

Each band has a vss rail with p taps at the bottom, the NMOS row, a block of phase rows, the PMOS row and a vdd rail with n taps in one NWell at the top. Every device terminal has its own Metal2 column, which goes to one Metal3 row per net. A net that leaves its band climbs a Metal4 spine. The vdd rails meet on a Metal1 strap at the left edge and the vss rails on one at the right edge. The clock and q ports are labelled on their spines at the top edge, dm, dmb, dp and dpb at the bottom edge, and vdd and vss on their straps.

The phase rows sit between the NMOS and the PMOS gate contacts, and each phase row has a vss shield row two pitches away on either side. The eight phase spines stand on the block's axis, 2 um apart, with a vss shield spine between each two. Every phase has one spine of the same height and one full-width row in each of three bands, so the phase wires are equal in length.

## Symmetry

| Kept | Not kept |
|---|---|
| dm and dmb, dp and dpb: devices, rows and spines are mirror images about the axis | um and umb, dm and dmb in the select bands sit on two rows of equal length, because their wires cross the axis |
| Every phase has the same spine, the same row lengths and the same shields | ck90 and ck270 (and complements) carry the stubs to three flops, which ck0 and ck180 do not |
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

Run on 2026-12-20 (signoff drc, lvs and pex of `signoff/tx_mux41.toml`, extracted).

| Figure | Value |
|---|---|
| DRC | no violation |
| LVS | 248 devices and 18 ports match |
| Size | 118.96 x 93.26 um, 11094 um2 |
| tx_mux41.wiring_fF | 1203 |

Extracted wiring capacitance of the outputs and the phases (`build/extracted/tx_mux41.spice`, same run, sum of all capacitors on the net):

| Net | fF | Net | fF |
|---|---|---|---|
| dm | 30.6 | dmb | 30.8 |
| dp | 24.5 | dpb | 24.3 |
| sm | 28.3 | smb | 28.1 |
| sp | 29.6 | spb | 29.3 |
| ck0 | 63.5 | ckb0 | 66.7 |
| ck90 | 74.5 | ckb90 | 79.3 |
| ck180 | 63.5 | ckb180 | 66.8 |
| ck270 | 77.6 | ckb270 | 80.4 |

About 50 to 54 fF of each phase is to vss, mostly to its shields. ck90 and ck270 and their complements carry about 11 to 13 fF more than ck0 and ck180, for their stubs to the flops.

A comparison of the GDS with its own mirror image about x = 0 over the two select bands finds no difference in Activ, GatPoly, Cont, Metal1 and Via1. The Metal2, Via2 and Metal3 differences are the rows of um, umb, dm and dmb and their stubs.

The block's row and the timing goals on the extracted netlist are in the note on tx_mux41 edge timing. The first drawing lost a post bit in every word at ss_hot, which the flop and clock sizes of the later attempts mended.

## Design failures met

**Coupling between neighbouring phases.** The first drawing put the eight phase rows and spines side by side at one pitch (0.5 um). Each phase then had 64 fF of coupling to each neighbouring phase out of 90 to 151 fF in all, and the two outer phases had one neighbour, so ck0 carried 90 fF and ck270 151 fF. A neighbour that switches the other way doubles that load. The phases now run between vss shields at 1 um, which makes every phase's surroundings the same. Without the shields, with the phases 2 um apart, each phase carries about 20 fF less (41 to 57 fF), but ck0 and ck180 then have one neighbouring phase and the others two.

**Phase rows outside the gate contacts.** With the phase rows stacked across the NMOS pins, the rows under the pins were crossed by no signal stub and the rows above them by many, and the phases differed by up to 24 fF. The phase rows now lie between the NMOS and the PMOS gate contacts. Every phase drives as many NMOS gates as PMOS gates, so its stubs add up to the same length on any row, and signal rows were moved over the device rows (nets mostly on NMOS pins over the NMOS row), so that a signal stub crosses either every phase row or none. Reversing the phase order in the dp band and running every phase spine down to the lowest phase row brought ck0 and ck180 within 0.1 fF and ck90 and ck270 within 3.1 fF.

**Metal1 area of the via pads.** A 0.29 um square Metal1 pad on a 0.3 um wide device fell under the 0.09 um2 minimum area (M1.d, 36 places). The pads are now 0.35 um tall.

**Off-grid taps.** Taps spaced by dividing the band width fell off the 5 nm grid (Offgrid rules on every tap layer). Every shape is now snapped to 5 nm.
