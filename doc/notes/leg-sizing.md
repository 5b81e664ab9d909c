# Unit leg sizing

## Design

Every leg in tx_drv and tx_zcal_rep is an sg13_lv_nmos switch of 10u/0.13u (two fingers) in series with an rppd of 1u x 7.9u (about 2.1 kohm). A 48-leg pull-up measures about 47.2 ohm at tt and code 27, and the rppd carries about 93 % of the leg at tt. The switch was 7u until the window case with mismatch at slow devices and -40 C held a PU code of 61 at swing code 31 (the note on the code window with mismatch), and the tables below are for the 7u switch.

| Corner | r_pu_half_ohm | r_pu_3q_ohm | r_pu_ratio | r_pu_ratio_c11 | r_pd_quarter_ohm | r_pd_half_ohm |
|---|---|---|---|---|---|---|
| tt | 48.82 | 48.93 | 1.0023 | 1.0002 | 45.62 | 45.63 |
| ss_hot | 56.53 | 56.83 | 1.0053 | 1.0004 | 50.81 | 50.83 |
| ff_cold | 42.77 | 42.82 | 1.0011 | 1.0001 | 40.84 | 40.85 |

Figures are from bench/tb_leg.sp (schematic, 48 legs, code 27 unless marked c11).

## Calibrated codes

The code search (bench/tb_drv_code.sp, schematic, tx_zcal_rep against rext at the corner's value) holds these codes. The PU code is the first code whose zq rises above vhalf, and the PD search runs under the PU code one below it, as the linear search can hold either neighbour.

| Corner (rext) | Swing code | PU code | PD code |
|---|---|---|---|
| tt (50.0) | 0 | 45 | 44 |
| tt | 11 | 45 | 44 |
| tt | 27 | 47 | 43 |
| tt | 31 | 49 | 44 |
| ss_hot (50.5) | 0 | 49 | 48 |
| ss_hot | 11 | 50 | 48 |
| ss_hot | 27 | 54 | 48 |
| ss_hot | 31 | 57 | 49 |
| ff_cold (49.5) | 0 | 40 | 39 |
| ff_cold | 11 | 41 | 40 |
| ff_cold | 27 | 42 | 40 |
| ff_cold | 31 | 43 | 40 |

The extremes are the ss_hot pull-up at code 31 (56.0 legs before rounding) and the ff_cold pull-down (38.9 legs). With rext moved to the far end of its 1 % tolerance, 2 % mismatch and one leg of quantization, they become 59.3 and 36.4 legs, so both stay inside 36 to 60 with less than one leg to spare.

## What did not work

A 2u switch with a 1u x 7u rppd (first cut, hand run of the leg at each corner) left the switch with 45 % of the pull-up at ss_hot and Vs = 450 mV. The pull-up then read 78.5 ohm at 48 legs, a code of 75, and r_pu_ratio reached 1.064. The pull-up switch has its source near Vs, so its gate drive falls and its threshold rises with the swing. Widening the switch to 7u brought the ss_hot pull-up at 450 mV back to 58.6 ohm. A 5u switch still spread the 48-leg resistance by 1.51 over corners and swings, against the 1.50 that the code window allows.

The first tx_zcal_rep divider had an NMOS switch at each end. The top switch sees about 0.4 V less gate drive than the bottom one, which skewed vhalf by about 2 %, so the held PU code landed two legs under the point where the replica equals rext (bench/tb_drv_code.sp, tt). Only the bottom end is now switched, with a 10u device.

## Gate load

The leg gate takes about 11.4 fF (1.63 fF/um from a 0 to 1.2 V gate charge run, tt). The width is set by the code window rather than the gate load, and the pre-driver energy is above its 0.8 pJ/bit share as a result (see the driver notes).
