# tx_vreg second design

## Design

The string, the tap tree, the string foot switch, the bleed and en are as in the first cut. The loop around them is new. The 199 pF decap on vs is the dominant pole, and no capacitor swings with the full gate drive.

The error amplifier is a PMOS pair (20/1 um, bulk on vdd) with a 38 uA tail and an NMOS mirror load (4/2 um). Its output ea carries a lag network of 10 kohm and 5.3 pF, so you get a proportional gain of about 2 at high frequency and an integrating zero near 3 MHz. The ea node drives an NMOS gate driver (40/0.13 um) that sinks from pg. The pg node is the diode of a 1:10 mirror whose output device is the pass transistor (120/0.13 um), with a 5 kohm rppd pull-up in parallel. The pull-up sets the gate impedance at light load, where drain-induced barrier lowering in the pass device leaves the diode with only a few uA.

The main stage has a gain of only about 25, so a slow servo amplifier (1.2 uA tail, 2 pF on its output) trims the current into ea until fb equals the tap. Its crossover sits near 1 MHz, well under the main loop's crossover.

A 100 uA NMOS minimum load holds the pass device on at no load. After a load release, a two-unit replica of the pass device senses when the pass current falls under about 5 uA and turns on a 4/0.13 um NMOS sink on vs through a NOR gate with enb. The sink only acts while the pass device is cut off, so it does not join the small-signal loop.

| Item | Value |
|---|---|
| Decap on vs | 199 pF cap_cmim, 132,500 um2 |
| Lag and servo capacitors | 5.3 pF and 2 pF cap_cmim, 4,900 um2 together |
| Pass device | 20 x 6/0.13 um, 1:10 mirror |
| Sense resistor vs to fb | about 0.6 kohm rppd |

## Results (schematic)

Every figure comes from `signoff sim` on the schematic with the benches named.

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tb_vreg_dc | vs_code0_error_pct | -0.59 | -0.52 | -0.65 |
| tb_vreg_dc | vs_code11_error_pct | -0.39 | -0.37 | -0.40 |
| tb_vreg_dc | vs_code27_error_pct | -0.32 | -0.31 | -0.33 |
| tb_vreg_dc | vs_code31_error_pct | -0.31 | -0.30 | -0.33 |
| tb_vreg_dc | iq_code27_ua | 245 | 207 | 296 |
| tb_vreg_dc | ioff_na | 5.9 | 10.1 | 2.4 |
| tb_vreg | vs_error_pct at 1.707 us | -0.31 | -0.25 | -0.35 |
| tb_vreg | vs_settle_ns | 184 | 249 | 129 |
| tb_vreg_ac | phase_margin_deg, code 27 no load | 52.7 | 52.2 | 52.3 |
| tb_vreg_ac | phase_margin_deg, code 27 at 1 mA | 64.2 | 69.0 | 59.5 |
| tb_vreg_ac | phase_margin_deg, code 27 at 6 mA | 62.2 | 73.7 | 54.0 |
| tb_vreg_ac | phase_margin_deg, code 0 no load | 56.6 | 56.6 | 52.8 |
| tb_vreg_ac | phase_margin_deg, code 0 at 1 mA | 87.7 | 101.5 | 76.7 |
| tb_vreg_ac | phase_margin_deg, code 31 no load | 52.5 | 53.4 | 50.8 |
| tb_vreg_ac | phase_margin_deg, code 31 at 6 mA | 62.1 | 73.2 | 53.9 |
| tb_vreg_ac | unity_gain_mhz, code 27 no load | 8.9 | 5.6 | 14.9 |
| tb_vreg_ac | unity_gain_mhz, code 27 at 6 mA | 48.0 | 33.8 | 65.5 |
| tb_vreg_ac | vs_mv_code31_6ma | 448.4 | 448.4 | 448.4 |
| tb_vreg_load | droop_mv, 0 to 6 mA | 124 | 140 | 108 |
| tb_vreg_load | recovery_ns, to 2 % | 105 | 161 | 63 |
| tb_vreg_load | overshoot_mv, 6 mA to 0 | 123 | 149 | 103 |
| tb_vreg_load | release_high_ns, over 40 mV | 47 | 75 | 30 |
| tb_vreg_load | release_ns, to 1 % | 124 | 194 | 73 |
| tb_vreg_load | ripple_mv, data load | 13.2 | 19.0 | 11.2 |

Note that every code reads about 0.3 % low. Of that, 0.1 % is the drop of the string current in the 1 kohm bench source on vref. The quiescent current includes the 100 uA minimum load, and at tt it costs about 0.12 pJ/bit at 2.4 Gb/s.

The code 0 load case of tb_vreg_ac is 1 mA, because no load at code 0 comes near 6 mA. With a 6 mA load at code 0 the amplifier output runs out of headroom and vs falls to 53 mV at ss_hot (tb_vreg_ac hand run, schematic).

## What the second design fixes

| Problem of the first cut | Second design (schematic) |
|---|---|
| DC error 1.1 to 1.6 % under a Vs/200 load | 0.3 to 0.65 % at every corner |
| Code 27 to 11 settle missed 1 % at ss_hot | Within 1 % after 249 ns at ss_hot |
| Phase margin 43.6 degrees at ff_cold with no load | At least 50.8 degrees over every case and corner |
| 6 mA step drooped 275 mV and had not recovered after 1 us | 124 mV at tt, back within 2 % after 105 ns |
| Release sent vs to 1.14 V | 123 mV peak at tt, back within 1 % after 124 ns |

## Failures met

The main amplifier alone left code 0 at +5.4 % with a Vs/200 load (tb_vreg_dc, tt, hand run, schematic), because its output must move about 0.1 V between code 0 and code 31 and the stage gain is about 25. A servo whose output device was 1/4 um still left +4.6 %, because it was too weak to move ea. The 6/1 um device, with the same current density as the servo's diode, brings code 0 to -0.6 %.

A gate driver with its source on vs, meant as a fast common-gate path, ran the amplifier out of headroom (vs settled at 381 mV at code 27, hand run, tt). Its loop also could not be opened at fb, so the driver source went back to vss.

With a one-unit replica and a 1.2 uA trip current, the release detector sat near its threshold at ff_cold and code 0, and its gain joined the loop. The phase margin at code 0 with no load was -1.8 degrees at 32 MHz (tb_vreg_ac, ff_cold, hand run, schematic). The two-unit replica and the 0.3 uA trip current give 52.8 degrees.

## Open problems

The load step misses its targets. You will see 108 to 140 mV of droop against about 40 mV, and 63 to 161 ns of recovery to 2 % against 60 ns. The droop follows from the loop's crossover, because the amplifier needs about 60 mV of error before ea moves the gate driver fully. A larger crossover costs phase margin at ff_cold, where a 15 kohm lag resistor gave 34 to 37 degrees at 6 mA (tb_vreg_ac hand runs, schematic). A faster first stage or a class-AB gate driver with its own headroom is the likely next step.

After a release, vs stays more than 40 mV high for 75 ns at ss_hot. The quiescent current at ff_cold is 296 uA, at the edge of its budget.
