# tx_vreg first cut

## Design

The reference tap comes from 48 rppd units of about 10.5 kohm (w 0.5 um, l 19 um) on vref, through a five-level binary tree of CMOS transmission gates. The string draws 1.27 uA from vref, so the 1 kohm bench source (with 10 pF) lowers every tap by 0.2 %. An NMOS at the bottom of the string opens it when en is low.

The error amplifier is a PMOS pair (20/1 um, weak inversion, bulk on the common source) with an NMOS mirror load (16/4 um) and a 20 uA tail. Its output drives a lead-lag network (10 kohm with 40 pF) and a degenerated NMOS (10/0.5 um, 1 kohm), which sinks the current of a 1:50 PMOS mirror whose output device is the pass transistor (50 x 6/0.2 um). A 100 kohm pull-up holds the mirror gate high at no load. A 20 uA NMOS sink is the minimum load. The bleed is 2 kohm rppd with an NMOS switch. Vs is sensed through 10 kohm, so a testbench can hold the sense node through a large capacitor to open the loop.

| Item | Value |
|---|---|
| Decoupling on vs | 199 pF cap_cmim, 132,500 um2 |
| Lead-lag capacitor | 39.7 pF cap_cmim, 26,450 um2 |
| Quiescent current from vdd, code 27, no load (tt) | 58.7 uA, minimum load included |
| Current from vref (tt) | 1.27 uA |
| Current from vdd with en low (tt, ss_hot, ff_cold) | 9.0, 29.0, 2.2 nA |

## Results (schematic)

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tb_vreg | vs_final_mv (target 200) | 199.58 | 197.17 | 200.50 |
| tb_vreg | vs_error_pct | -0.21 | -1.42 | 0.25 |
| tb_vreg | vs_settle_ns | 1406 | not settled | 1078 |
| tb_vreg_dc | vs_code0_error_pct | 0.57 | -0.29 | 1.09 |
| tb_vreg_dc | vs_code11_error_pct | -1.13 | -1.56 | -0.82 |
| tb_vreg_dc | vs_code27_error_pct | -1.17 | -1.45 | -0.97 |
| tb_vreg_dc | vs_code31_error_pct | -1.16 | -1.42 | -0.97 |
| tb_vreg_ac | phase_margin_deg, code 27 no load | 55.4 | 60.9 | 43.6 |
| tb_vreg_ac | unity_gain_mhz, code 27 no load | 2.43 | 1.27 | 4.74 |
| tb_vreg_ac | phase_margin_deg, code 27 at 6 mA | 105.6 | 136.8 | 87.5 |
| tb_vreg_ac | unity_gain_mhz, code 27 at 6 mA | 9.71 | 3.67 | 16.6 |
| tb_vreg_ac | phase_margin_deg, code 0 no load | 63.5 | 67.0 | 51.1 |
| tb_vreg_ac | phase_margin_deg, code 31 at 6 mA | 96.8 | 125.7 | 79.8 |

tb_vreg_load was run at tt only. The 6 mA step droops Vs by 275 mV and Vs is still 12 % low 1 us later (352.5 mV). When the step is released, Vs rises to 1.14 V and is still at 1.02 V after 1 us, because only the 20 uA minimum load discharges the decoupling. The data-load figures of that run are not valid, because the data load starts while Vs is still high.

## Failures met

The first netlist named the degeneration node `s2`, which is also a string tap, so the bottom two units were shunted and code 27 read 412.8 mV (hand run, tt). The node is now `drvs`.

With a 0.13 um pass device and no pull-up on the mirror gate, drain-induced leakage of the pass device held Vs at 100 mV at code 0 and 470 mV at code 31 with no load (hand run, tt). The pass device moved to 0.2 um and the 100 kohm pull-up was added, which gives 65.1 mV and 450.9 mV.

With the mirror load at 4/2 um (and at 4/4 um) the amplifier input pair ran out of drain headroom at code 0, and Vs read 72 mV against 62.5 mV with a Vs/200 load (hand run, tt). The 16/4 um load lowers its gate voltage by about 0.16 V and fixes it.

## Open problems

The loop gain at Vs/200 and above is too low for 1 % accuracy. You will see about -1.2 % at tt and -1.5 % at ss_hot. The same shortfall fails tb_vreg at ss_hot, where the bleed load alone leaves Vs 1.4 % low.

The large-signal response is slew limited. The amplifier tail (20 uA) charges its 40 pF lead-lag capacitor at about 0.5 V/us, while the gate driver needs about 0.38 V more to go from no load to 6 mA. A likely fix is a fast proportional path that does not swing its lead-lag capacitor, with adaptive bias of the tail from the mirror current, and a bleed or clamp that pulls Vs down after a load release.

The phase margin at ff_cold with no load is 43.6 degrees, under the 45 degree target.
