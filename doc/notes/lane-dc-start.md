# Lane runs start with high speed on

## What failed

In the first lane benches the logic turned high speed on about 45 ns into each run, and the driver's load on Vs stepped from almost nothing to up to Vs/106. In lane_long at ss_hot (schematic) Vs fell from 399 to 285 mV within 10 ns and was still 10 to 15 mV low 130 ns later. The comparison window opened 12 ns after the step, so the eye and energy figures were taken on a supply that was still ramping from about 300 to 390 mV.

## Cause

The 199 pF decap alone answers the first nanoseconds of a load step, and the regulator takes over 100 ns to recover from one that large. A bench that leaves the driver off at the DC point measures the recovery, not the lane.

Two bench details stood in the way of a DC point with the driver on. The logic is held in reset at the DC point and raises hs_en only once bring-up is done, so the driver could not be on at the DC point while the logic drove hs_en. And every d_cosim output is 0 at the DC point and takes its first value only after the model's delay (0.2 ns), so no leg code other than 0 can come from the logic there.

## Fix

The bench now holds hs_en high and bleed low from bench levels through 200 ohm, as it holds the regulator controls, and checks the logic's own hs_en, bleed, vreg_en, vs_code and STATUS[4] at the start of the window.

The DC point carries a leg split whose load on Vs equals the PRBS7 mean at the logic's own split. An array with main m and post p legs out of N draws in proportion to 1/2 - x²/4 on a repeated bit, with x = (m - p)/N, and as at x = 1 on a transition bit. PRBS7 holds 64 transition bits and 63 repeated bits a period, so the DC split is chosen for x_dc² = (64 + 63 x²)/127, where x is the data's. You get the data's split from a run of the wrapper alone in Icarus (DRY_RUN), before the transient. At the long profile with codes 55 and 51 (k = 15, post legs 18 and 17), the DC split is 7 and 6 post legs, near k = 6.

Because d_cosim outputs are 0 at the DC point, cosim_lane sends every leg bit XORed with the DC split, and the bench inverts the bits that are 1 in the split before the lane's code inputs. The wrapper hands the legs over to the logic 7.2 ns after STATUS[4], when the first bits of the idle word reach the driver (7.16 ns in the trial at ss_hot). The handover is not timed to the corner. If the legs switch 1 ns away from the data, the load on Vs is off by about 0.4 mA for that nanosecond, which moves Vs by about 2 mV.

The wrapper loads its registers within 160 ps with a private clock and sets HS_SETTLE to 1. STATUS[4] is set at the first wclk edge, about 4.1 ns into the run at tt (12.5 ns before the run-time cut of the lane run-time note), and the bench keys its window on it.

## Results

| Run (schematic, 2026-12-20) | Vs at the DC point | Vs over the window | Limit of the project row |
|---|---|---|---|
| Trial, long profile, ss_hot, codes 55 and 51, stopped 24 ns after STATUS[4] | 398.7 mV | not reached | |
| lane_long, ss_hot, codes 54 and 49 from the model, k = 15 | 398.7 mV | 385.4 to 406.9 mV | 380 to 420 mV |
| lane_long, ss_hot, codes 54 and 49 from the model, k = 13 | 398.7 mV | 386.4 to 406.6 mV | 380 to 420 mV |
| lane_long, tt, codes 48 and 45 from the model, k = 13 | not kept | 385.7 to 406.5 mV | 380 to 420 mV |
| lane_long, ff_cold, codes 42 and 40 from the model, k = 13 | 398.6 mV | 386.0 to 406.1 mV | 380 to 420 mV |
| lane_short, tt, codes 45 and 45 from the model, k = 0 | 199.2 mV | 196.6 to 200.8 mV | 190 to 210 mV |

In the trial, Vs rose to 403 mV over the idle word and fell to 383.6 mV over the long runs of equal bits at the start of PRBS7. In lane_long at ss_hot the lowest Vs in the window (385.4 mV) falls on the same runs one period later, so it is the ripple of the data itself, not what is left of the start. The eye at the receiver pads was 66.7 mV high and 0.685 UI wide there, against 59.1 mV and 0.658 UI at the same k when the window opened on the regulator's recovery. At k = 13, the long profile's code since then, lane_long at ss_hot gave 63.3 mV and 0.677 UI.
