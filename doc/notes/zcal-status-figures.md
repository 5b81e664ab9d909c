# STATUS and held codes in the calibration benches

The zcal and dc benches print STATUS and the held codes of every calibration as figures, next to the figures that the specification judges. A calibration that ends in error does not stop the bench. The logic then holds its default codes (48) with high speed off, the testbench wrapper turns the driver on at those codes for the measurement steps, and every figure is measured as usual. A planted fault that breaks the calibration is then caught by a row, and never by a crash.

| Figure | Bench | Meaning |
|---|---|---|
| status_200, status_400, status_low, status_high | zcal, dc | STATUS at the first measurement step of swing code 11, 27, 0 or 31 (17 is done with high speed on) |
| pu_code_NAME, pd_code_NAME | zcal, dc | Held PU and PD codes at that swing code |
| calibration_errors | zcal, dc | Calibrations whose STATUS has bit 1, 2 or 3 set |
| code_window_margin | zcal, dc | Legs from the held code nearest an edge of the 36 to 60 window to that edge, negative outside |
| replica_pu_half_ohm_NAME, pu_3q_over_half_NAME | zcal | Replica PU at Vs/2 and the driver pull-up over it, only after a calibration without error |
| cmp_offset_above_mv_NAME, cmp_offset_below_mv_NAME | zcal | Comparator offset bracket from the decisions that ended both searches, only after a calibration without error |

A zcal run at tt with a 499 ohm external resistor (`signoff sim signoff/tahven.toml zcal --corner tt --samples 0 --at rext=499`, schematic, 2026-12-20) shows the error path. Both calibrations ended with STATUS 9 (done, code outside the window), the bench held 48 and 48, and it read 46.4 and 48.9 ohm for the pull-ups at codes 11 and 27, 45.6 ohm for the pull-downs and calibration_errors = 2.
