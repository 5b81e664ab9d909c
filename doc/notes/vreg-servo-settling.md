# Regulator start-up is slower than its load response

## What failed

The first dc run at tt (schematic, tx_vreg second design, SETTLE of 4) read Vs at 84 mV for swing code 0 (target 62.5 mV), about 218 mV for code 11 and 414 mV for code 27, all through the calibration. The same regulator in ``bench/tb_vreg_dc.sp``, an operating point, reads within 0.6 % at every code.

## Cause

The second design trims the main amplifier's offset with a slow servo amplifier (1.2 uA tail into 2 pF). From power-up the servo needs about 2 us to settle. ``bench/tb_vreg_start.sp`` turns the regulator on at code 11 into 100 ohm at tt and reads 220.5 mV at 300 ns, 219.3 mV at 1 us, 202.0 mV at 2 us and 199.2 mV at 3 us. A load step is answered by the fast loop, so the load benches did not show it.

## Fix

The calibration, dc and lane benches now start from the DC point with the regulator on at the swing code under test, as after a long settle step, and calibrate each swing code in its own run. The logic takes over the regulator's controls once it turns the regulator on itself.

The start-up itself was mended later by presetting the servo output when en rises (see the note on tx_vreg start-up and the turn-on step). ``bench/tb_vreg_start.sp`` now turns the regulator on with the bleed at codes 0, 11, 27 and 31, and the slowest code is within 1 % after 321 ns at tt, 360 ns at ss_hot and 545 ns at ff_cold (signoff sim, schematic, 2026-12-20), well inside the default SETTLE of 256 word clocks (1.707 us).
