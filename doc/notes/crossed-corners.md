# Crossed corners

The locked corners move process, passives, supply and temperature together: slow devices with worst-case passives at 1.14 V and 85 C, fast devices with best-case passives at 1.26 V and -40 C. The specification allows any supply from 1.14 to 1.26 V and any temperature from -40 to 85 C, and the kit's passive corners are independent of its device corners. The crossed corners pull these apart. Each block's shortest bench is run once at each of them, outside CI, from its own configuration `crossed/tahven_crossed.toml`.

## Crossings

| Corner | Devices | res, cap, hbt | Supply | Temperature | rext |
|---|---|---|---|---|---|
| ss_cold | slow | wcs | 1.14 V | -40 C | 50.5 ohm |
| ff_hot | fast | bcs | 1.14 V | 85 C | 49.5 ohm |
| ss_bcs | slow | bcs | 1.14 V | 85 C | 49.5 ohm |
| ff_wcs | fast | wcs | 1.26 V | -40 C | 50.5 ohm |

The first two cross temperature and supply against the device corner, and keep the passives and rext of the locked corner with the same devices. The last two cross the passives against the devices. For them the supply and temperature are the device corner's own worst case, and rext goes with the passives as in the locked corners.

ss_bcs takes 1.14 V and 85 C, the supply and temperature of ss_hot, so that only the passives differ from it. Best-case rppd is the lowest, so the slow pull-up switch, whose source sits at Vs, then carries its largest share of the leg, which is what the leg's 80 % resistor share and its 3 % limit on nonlinearity guard. The runs showed that -40 C is the harder temperature for that switch (see the code window below), and ss_cold covers that side. ff_wcs takes 1.26 V and -40 C, the supply and temperature of ff_cold, where fast devices are fastest, against the largest rppd and cap_cmim values. That gives the most resistor-dominated leg with the fastest switch, the highest gain in the regulator and comparator loops against their largest capacitors, and the sharpest pre-driver edges.

Note that the kit's res, cap and hbt corners act only on its resistors, MIM capacitors and bipolars. tx_clkbuf, tx_clkdiv, tx_mux21 and tx_mux41 have none of them (their wire loads are plain capacitors), so ss_bcs gives the ss_hot figures for tb_mux41 and tb_ser, and ff_wcs gives the ff_cold figures. The passive crossings only move the legs, the regulator and the comparator.

## Benches and pass criteria

Every bench is a deck that already exists in `bench/`. The regulator also runs its start-up and turn-on step decks, because both move with supply and temperature more than its DC point does. Only tb_ser gets a check of its own (`bench/ser_bits.py`), which reads the waveforms the deck writes, slices dm and dp at their eye centres, compares them with the words on the ser8 inputs and times q and ck300.

| Bench | Deck | Blocks | Pass criterion | Source |
|---|---|---|---|---|
| leg | tb_leg.sp | tx_drv | r_pu_ratio and r_pu_ratio_c11 at most 1.03 | Architecture, Blocks (leg nonlinearity within 3 %) |
| drv_code | tb_drv_code.sp | tx_zcal_rep | PU and PD codes 36 to 60 at swing codes 0, 11, 27 and 31 | Architecture, Calibration (code window) |
| drv | tb_drv.sp | tx_predrv, tx_drv | Pad edge 20 to 80 % at most 125 ps (0.3 UI) both ways, de-emphasis at k = 15 at least 9 dB | Architecture, Timing and latency, and the specification's de-emphasis |
| cmp | tb_cmp.sp | tx_zcal_cmp | Decision for 0.1 mV within 3.3 ns (half a word clock), trip point within 1.5 mV | Architecture, Calibration (decision registered half a word clock after the strobe, 1.5 mV offset budget) |
| vreg_dc | tb_vreg_dc.sp | tx_vreg | Vs within 5 % of 12.5 mV x (code + 5) at codes 0, 11, 27 and 31 under a Vs/200 load | Architecture, Benches (Vs band) |
| vreg | tb_vreg.sp | tx_vreg | Vs within 1 % at the end of the default settle, code 27 to 11 with the bleed on | Design review R5 |
| vreg_start | tb_vreg_start.sp | tx_vreg | Within 1 % by the end of the default SETTLE (1707 ns) at the slowest of codes 0, 11, 27 and 31 | The project's vreg_start row |
| vreg_step | tb_vreg_step.sp | tx_vreg | Back within 1 % of 450 mV within the default HS_SETTLE (213 ns) after the step to Vs/106 | Architecture, High-speed settle |
| mux41 | tb_mux41.sp | tx_clkbuf, tx_clkdiv, tx_mux41 | Shortest pulse on dm, dmb, dp and dpb at least 0.5 UI with 0x0086 repeated | Design review R2, the tx_mux41 row |
| ser | tb_ser.sp | tx_clkbuf, tx_clkdiv, tx_mux21, tx_mux41 | No bit error on dm or dp, dp one bit after dm, q switching within ck180 plus or minus 0.5 UI, at least 0.3 UI to the retiming edge, ck300 capture 2.2 to 2.533 ns after sclk | Architecture, Timing and latency |

The capture window of tb_ser follows from a ser8 launch 0.2 to 1.2 ns after the sclk rising edge (the ser8 capture note) and 1.0 ns (30 % of the sclk period) of setup and of hold. The edge placement error (0.05 UI) and the complement skew (10 ps) of tx_mux41 are stretch rows, because they are the project's own goal and are not met at the locked corners either. The comparator is run without mismatch, so its trip point shows only the systematic offset.

## Results

Every figure is from `signoff sim crossed/tahven_crossed.toml` on 2026-12-20, one bench at one crossing at a time (schematic, no mismatch). CPU is the user and system time of the run in seconds. tx_vreg is the design with the servo preset at enable (see the tx_vreg start-up and turn-on step note), and its benches were run after that change.

| Bench | Crossing | Figures | Result | CPU (s) |
|---|---|---|---|---|
| leg | ss_cold | r_pu_ratio 1.0091, c11 1.0004, 48-leg PU 57.0 ohm, PD 49.6 ohm | met | 2 |
| leg | ff_hot | r_pu_ratio 1.0026, c11 1.0005, PU 45.1 ohm, PD 42.1 ohm | met | 2 |
| leg | ss_bcs | r_pu_ratio 1.0071, c11 1.0005, PU 47.9 ohm, PD 42.3 ohm | met | 2 |
| leg | ff_wcs | r_pu_ratio 1.0008, c11 1.0001, PU 51.2 ohm, PD 49.2 ohm | met | 2 |
| drv_code | ss_cold | PU/PD 48/47, 49/47, 55/48, 58/47 at codes 0, 11, 27, 31 (PU 57.7 legs at code 31) | met | 11 |
| drv_code | ff_hot | 42/41, 42/41, 44/41, 45/41 | met | 5 |
| drv_code | ss_bcs | 42/41, 43/41, 47/41, 49/41 | met | 6 |
| drv_code | ff_wcs | 48/47, 48/47, 49/47, 50/47 | met | 9 |
| drv | ss_cold | edges 59.1 and 59.3 ps, 9.48 dB, 385 mVppd at k = 0, gate skew 11.3 ps | met | 52 |
| drv | ff_hot | 49.4 and 49.6 ps, 9.50 dB, 425 mVppd, 10.0 ps | met | 41 |
| drv | ss_bcs | 57.1 and 57.3 ps, 9.50 dB, 418 mVppd, 10.1 ps | met | 50 |
| drv | ff_wcs | 48.9 and 49.2 ps, 9.48 dB, 397 mVppd, 5.4 ps | met | 52 |
| cmp | ss_cold | decision 1.03 ns, offset 0.045 mV, kick on inn 2.05 mV, 110 uA | met | 136 |
| cmp | ff_hot | 0.50 ns, 0.111 mV, 2.99 mV, 149 uA | met | 158 |
| cmp | ss_bcs | 0.85 ns, 0.111 mV, 1.99 mV, 126 uA | met | 137 |
| cmp | ff_wcs | 0.43 ns, 0.037 mV, 2.78 mV, 150 uA | met | 155 |
| vreg_dc | ss_cold | error -0.53, -0.30, -0.25, -0.25 % at codes 0, 11, 27, 31, Iq 222 uA, off 0.04 nA | met | 7 |
| vreg_dc | ff_hot | -0.22, -0.38, -0.35, -0.35 %, 245 uA, off 401 nA | met | 5 |
| vreg_dc | ss_bcs | -0.49, -0.40, -0.35, -0.34 %, 246 uA, off 10.2 nA | met | 6 |
| vreg_dc | ff_wcs | -0.60, -0.35, -0.29, -0.28 %, 247 uA, off 2.6 nA | met | 6 |
| vreg | ss_cold | -0.24 % at the end of the settle, within 1 % after 213 ns | met | 20 |
| vreg | ff_hot | -0.28 %, 115 ns | met | 20 |
| vreg | ss_bcs | -0.31 %, 157 ns | met | 21 |
| vreg | ff_wcs | -0.29 %, 165 ns | met | 16 |
| vreg_start | ss_cold | 917 ns (code 0), 592, 350 and 350 ns at codes 11, 27, 31 | met | 24 |
| vreg_start | ff_hot | 958 ns (code 0), 500, 262, 248 ns | met | 25 |
| vreg_start | ss_bcs | 374 ns (code 0), 260, 259, 260 ns | met | 22 |
| vreg_start | ff_wcs | 660 ns (code 0), 273, 271, 270 ns | met | 25 |
| vreg_step | ss_cold | droop 90.9 mV, back within 1 % after 104.9 ns, 4.23 mA | met | 32 |
| vreg_step | ff_hot | 121.7 mV, 95.9 ns, 4.20 mA | met | 29 |
| vreg_step | ss_bcs | 122.0 mV, 95.5 ns, 4.20 mA | met | 31 |
| vreg_step | ff_wcs | 84.9 mV, 98.6 ns, 4.25 mA | met | 38 |
| mux41 | ss_cold | shortest pulses 0.77, 0.91, 0.87, 0.97 UI on dm, dmb, dp, dpb, edge error 0.232 and 0.179 UI, skew 35.5 and 24.4 ps on dm and dp | met, stretch missed | 240 |
| mux41 | ff_hot | 0.88, 0.92, 0.94, 0.95 UI, 0.120 and 0.115 UI, 14.7 and 6.7 ps | met, stretch missed | 187 |
| mux41 | ss_bcs | 0.74, 0.87, 0.85, 0.93 UI, 0.263 and 0.190 UI, 33.3 and 23.1 ps | met, stretch missed | 232 |
| mux41 | ff_wcs | 0.91, 0.95, 0.96, 0.97 UI, 0.092 and 0.089 UI, 12.9 and 6.7 ps | met, stretch missed | 219 |
| ser | ss_cold | no error in 176 bits on dm or dp, q at +0.04 to +0.35 UI from ck180, 0.69 UI to the retiming edge, capture 2.36 ns after sclk | met | 638 |
| ser | ff_hot | 0 in 176, -0.26 to -0.13 UI, 0.69 UI, 2.42 ns | met | 516 |
| ser | ss_bcs | 0 in 176, +0.07 to +0.38 UI, 0.67 UI, 2.36 ns | met | 480 |
| ser | ff_wcs | 0 in 176, -0.42 to -0.29 UI, 0.55 UI, 2.44 ns | met | 462 |

Every binding criterion is met at every crossing. The whole set took 4,120 CPU seconds (69 minutes), of which tb_ser took 35 minutes and tb_mux41 15. The ss_bcs and ff_wcs figures of tb_mux41 equal the ss_hot and ff_cold figures of the tx_mux41 edge timing note. Those of tb_ser agree with the ss_hot and ff_cold figures of the ser8 capture note within 0.01 UI and 0.01 ns, which checks the tb_ser check against that note's own measurements. The regulator's start-up and step figures equal the hand runs at the same four crossings in the tx_vreg start-up and turn-on step note.

To see that the tb_ser check counts real errors, it was also run on a copy of the tree with d1 and d5 swapped on the second tx_mux21 of tx_ser84 (ff_hot, 2026-12-20). It counted 22 errors in 176 bits on dm and on dp, two for each of the 11 words in which those two bits differ, and moved the q timing by at most 0.007 UI.

## Findings

### Code window at slow devices and -40 C

The calibrated pull-up code is highest at ss_cold, not at ss_hot. At swing code 31 tb_drv_code holds PU 58 from 57.7 legs before rounding, against 57 from 56.0 legs at ss_hot (the unit leg sizing note). At -40 C the pull-down legs are a little less resistive than at 85 C (48 legs, 49.6 against 50.8 ohm at code 27), but the pull-up legs are more resistive (57.0 against 56.5 ohm). The pull-up switch, whose source sits at Vs/2 or above, has the least gate drive to spare against its threshold, which is highest at -40 C. r_pu_ratio is also highest there (1.0091), still far under 1.03.

The leg sizing note adds rext tolerance, 2 % mismatch and one leg of quantization to the ss_hot figure and reaches 59.3 legs. The same allowances take the ss_cold figure to about 61 legs, one over the window's top. Swing code 31 is outside the specification's impedance rows (200 and 400 mVppd), but the window must hold there too (design review S3), and at code 27 ss_cold stays at about 57 legs with the allowances. The mismatch case at swing codes 0 and 31 has since been run at ss_cold, where two of 8 samples left the window with the 7u switch. The switch, shared by tx_drv and tx_zcal_rep, is now 10u (the note on the code window with mismatch). The crossed figures in this note are for the 7u switch.

### Comparator decision at slow devices and -40 C

The 0.1 mV decision takes 1.03 ns at ss_cold, the slowest of the seven corners (0.89 ns at ss_hot in the calibration comparator note). It is well inside the 3.3 ns between the strobe and the edge that registers the decision, but over the 1 ns limit that the comparator kickback note worked to. The split of the delay was not measured at this corner.

### Regulator off-state current at fast devices and 85 C

With en low, tx_vreg draws 401 nA at ff_hot, against 0.04 to 10.2 nA at the other crossings. This is the leakage of fast devices at 85 C. No budget covers the off-state current, so no criterion was set for it.

### tx_mux41 edge placement and skew

The edge placement error (0.09 to 0.26 UI) and the complement skew (6.7 to 35.5 ps) miss the project's own goals at every crossing, as they do at the locked corners. The complement skew on dm is largest at ss_cold (35.5 ps, against 33.3 ps at ss_hot).

## Running them

You run every bench at every crossing with `make crossed`, one ngspice at a time. It takes about 70 CPU minutes, of which tb_ser is about 35. The judged table is written to `build/crossed/sim/spec/table.md`, and each run's deck and log sit beside it. The target fails when a row is missed, and the table still lists every row. To run one bench at one crossing, for example:

    signoff sim crossed/tahven_crossed.toml mux41 --corner ss_cold

The tests of the tb_ser check are in `tests/test_ser_bits.py` (`make test` runs them).
