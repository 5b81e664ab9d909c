# tx_vreg start-up and turn-on step

## Design

The second design is kept, with two changes.

The servo output sv is preset when the regulator turns on. A 1.2 uA mirror from the bias charges 0.5 pF (den), and a NOR of enb and den opens a window from en until den crosses the gate threshold, 200 to 400 ns over the corners. During the window an NMOS switch holds sv at pc, the gate of a 4x copy of xms (m = 4, 6/1 um) that carries 4x the xmsrc current. That is the level at which xms takes back exactly the xmsrc current, so the servo starts with no trim instead of at 0 V. The feed to pc is cut by preb, so pc stays put until the switch opens. With en low, every new device is off and den is held at 0 V. With en high at the DC point, den is at vdd and the window is closed, so an operating point or an AC run sees the second design.

The lag capacitor cz is 4.4 pF in place of 5.3 pF, which moves the integrating zero from 3 to 3.6 MHz.

| Item | Value |
|---|---|
| Preset delay | 1.2 uA into 0.5 pF cap_cmim (335 um2) |
| Preset level | 4 x 6/1 um NMOS diode with 4 x the xmsrc current |
| Lag network | 10 kohm and 4.4 pF cap_cmim (2,940 um2) |
| Added devices | 12 MOS, 1 cap_cmim |

## Benches

| Deck | What it does | Figures |
|---|---|---|
| tb_vreg_start.sp | Turns en and the bleed on together at 20 ns at codes 0, 11, 27 and 31, each from off, into the lane's settle load (the bleed, and 1.5 pF for the drain and overlap capacitance of the driver and replica legs, which are off) | start_ns (slowest code), start_ns_codeN, Vs error at the end of the default settle (1.727 us) and at 2.59 us |
| tb_vreg_step.sp | Code 31, no load until 50 ns, then 103 ohm through a 200 um NMOS switch (106 ohm together at tt, 4.2 mA), gate edge 50 ps | droop_mv, recover_ns, load_ma, load_ohm |
| tb_vreg_load.sp | 6 mA calibration step and release at code 27, then the driver's load at k = 15 from 1100 ns with the repeated bits of PRBS7 | droop, recovery and release figures, ripple_mv, data_min_mv, data_max_mv, band_margin_mv |

A start time or a recovery time is the time from the edge to the last crossing of a 1 % band around 12.5 mV x (code + 5). A deck only prints it when Vs is inside the band at the end of its run, so a regulator that never gets there fails the row instead of passing on a crossing of its way out.

tb_vreg_load.sp now takes its repeated bits from PRBS7 (one 127-bit period repeated) instead of a 16-bit pattern with one run of seven, and measures the data figures from 1313 to 1600 ns. The window opens 213 ns after the data load, as the default HS_SETTLE does, so its figures compare with the lane's Vs row.

## Start-up attempts

Every figure is from the schematic on 2026-12-20, and is the start time of the slowest code. Runs named signoff are `signoff sim` of the deck. Hand runs are the same deck, or a probe deck at code 0, with the corner's model header, run by ngspice directly.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 0 | Second design as found | 2151 ns | code 0 +5.7 % and code 11 +1.9 % at 2.59 us | 1365 ns | signoff, tb_vreg_start |
| 1 | Preset window from 5 uA into 0.5 pF (about 60 ns), feed switched by den | | 1932 ns at code 0 | | hand, probe deck |
| 2 | 1.2 uA into 0.5 pF (about 360 ns at ss_hot), feed switched by den | | 1744 ns at code 0 | | hand, probe deck |
| 3 | Feed switched by preb | 431 ns | 366 ns | 643 ns | signoff, tb_vreg_start |
| 4 | 1 pF delay capacitor | 545 ns | 654 ns | 435 ns | hand, tb_vreg_start |
| 5 | Attempt 3 with cz at 4.4 pF (kept) | 321 ns | 360 ns | 545 ns | signoff, tb_vreg_start |

Attempt 1 failed because the window closed before the main loop had brought Vs up, so the released servo integrated the start-up error and wound down. In attempt 2 the feed faded with den and pulled pc from 0.270 to 0.238 V before the switch opened (ss_hot, code 0), against the 0.270 V at which sv ends. Attempt 4 helped ff_cold, where Vs has leaked up to 0.44 V while off and the bleed first pulls it down, but it cost more at ss_hot, where the start time follows the end of the window, and at fast devices at 85 C (1175 ns against 1009 ns).

## Turn-on step attempts

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 0 | Second design, cz 5.3 pF (the preset is idle from the DC point) | 104 mV, 117 ns | 119 mV, 173 ns | 89 mV, 75 ns | signoff, tb_vreg_step |
| 1 | 1 pF from ref to vss | | 102 mV, 184 ns | | hand, tb_vreg_step |
| 2 | cz 4.4 pF (kept) | 103 mV, 101 ns | 119 mV, 150 ns | 88 mV, 65 ns | signoff, tb_vreg_step |

Each cell gives droop_mv and recover_ns. Within 10 ns of the step, ref, a high-impedance tap on the gate of the input pair, dips by 31 mV (ss_hot, probe deck), which is why attempt 1 was tried. Ref then recovers with an overshoot that helps Vs back, so holding ref still made the droop smaller and the recovery longer.

The recovery is set by the lag network. After the decap has carried the first 10 ns, the gate driver needs ea about 0.16 V higher, and ez can only follow through rz while Vs stays low. The integral of that error is about the load step times the zero's time constant divided by the loaded crossover and the decap, so only a higher zero, a higher loaded crossover or a larger decap shortens it. A higher zero costs phase margin with no load, where the crossover is 4.6 MHz at ss_hot. At 4.4 pF the lowest margin is 48.1 degrees (ff_cold, code 31, no load).

## Results of the kept design (schematic)

From `signoff sim` on 2026-12-20.

| Bench | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| tb_vreg_start | start_ns (code 0 at every corner but ss_hot, code 11 there) | 321 | 360 | 545 | 1707 (SETTLE) |
| tb_vreg_start | Vs error at 1.727 us, code 0 | -0.45 % | -0.29 % | -0.56 % | 1 % |
| tb_vreg_step | droop_mv | 103.5 | 118.6 | 88.3 | |
| tb_vreg_step | recover_ns | 101.4 | 149.6 | 64.7 | 213 (HS_SETTLE) |
| tb_vreg_step | load_ohm | 106.1 | 107.0 | 105.7 | |
| tb_vreg | vs_error_pct | -0.31 | -0.26 | -0.35 | 1 % |
| tb_vreg | vs_settle_ns | 157 | 205 | 112 | |
| tb_vreg_dc | vs_code0_error_pct | -0.59 | -0.52 | -0.65 | |
| tb_vreg_dc | vs_code31_error_pct | -0.31 | -0.30 | -0.33 | |
| tb_vreg_dc | iq_code27_ua | 245 | 207 | 296 | |
| tb_vreg_dc | ioff_na | 6.0 | 10.2 | 2.6 | |
| tb_vreg_ac | lowest phase_margin_deg (case) | 49.2 (code 31, no load) | 48.2 (code 27, no load) | 48.1 (code 31, no load) | 45 |
| tb_vreg_ac | unity_gain_mhz, code 27 no load | 9.1 | 5.8 | 15.0 | |
| tb_vreg_load | droop_mv, 0 to 6 mA | 124.1 | 139.5 | 107.9 | |
| tb_vreg_load | recovery_ns, to 2 % | 87 | 132 | 54 | |
| tb_vreg_load | overshoot_mv, 6 mA to 0 | 121.6 | 145.8 | 102.8 | |
| tb_vreg_load | release_ns, to 1 % | 113 | 194 | 51 | |
| tb_vreg_load | data_min_mv, PRBS7 | 388.0 | 388.9 | 386.3 | 380 |
| tb_vreg_load | data_max_mv, PRBS7 | 408.2 | 407.6 | 408.8 | 420 |
| tb_vreg_load | band_margin_mv | 8.0 | 8.9 | 6.3 | 0 |

Note that band_margin_mv is taken on an idealised driver load (resistors switched by two NMOS), so the lane's own Vs row remains the judge. It shows that the regulator alone leaves 6.3 mV (1.6 % of 400 mV) to the edge of the 5 % band on PRBS7 at k = 15.

## Crossed corners

Hand runs of tb_vreg_start and tb_vreg_step on 2026-12-20 (schematic), with the locked corners' model header changed.

| Corner | Devices | Passives | Supply | Temperature | start_ns (code 0) | droop_mv | recover_ns |
|---|---|---|---|---|---|---|---|
| ss_cold | slow | worst case | 1.14 V | -40 C | 917 | 90.9 | 104.9 |
| ff_hot | fast | best case | 1.14 V | 85 C | 958 | 121.7 | 95.9 |
| ss_bcs | slow | best case | 1.14 V | 85 C | 374 | 122.0 | 95.5 |
| ff_wcs | fast | worst case | 1.26 V | -40 C | 660 | 84.9 | 98.6 |

## Open problems

At code 0 the preset level is 13 mV under the level at which sv ends at fast devices and 85 C (hand run, probe deck), so the servo still has a trim of its own to make after the window, and the start takes 958 ns there. Every corner, crossed ones included, still fits the default settle with at least 40 % to spare.

The turn-on step is back within 1 % after 150 ns at ss_hot, which leaves 63 ns of the default HS_SETTLE.
