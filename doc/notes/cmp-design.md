# Calibration comparator (tx_zcal_cmp)

The comparator decides whether the calibration node (inp) is above vhalf (inn) at each rising edge of clk, and holds the decision on out until the next rising edge. Its inputs sit between 31 and 225 mV, so both amplifier stages use PMOS input pairs with their wells tied to their tails. Two resistively loaded stages drive a PMOS-input StrongARM latch, and a NAND SR latch holds the result.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| inp | input | Calibration node (vcal), about 1 pF to vss inside the block |
| inn | input | vhalf from the rppd divider, about 1 pF to vss inside the block |
| clk | input | Strobe, rising edge once per word clock |
| en | input | High enables the bias and the latch |
| out | output | High when inp was above inn at the last rising clk edge |

With en low the bias reference, both stages and the strobe are off, and out is held low. The supply then draws only leakage (about 0.26 uA). The first rising clk edge after en rises gives a valid decision once the inputs have settled (see below).

## Circuit

| Part | Devices | Reason |
|---|---|---|
| Bias | 4u/1u PMOS diode, rppd 0.5u x 62u, NMOS enable switch | About 20 uA at tt, set by the resistor and the diode's Vsg |
| First stage | 96u/1u pair (ng 16), 80 uA tail (four diode units), rppd 2u x 62u loads | Pair area sets its share of the offset to about 0.32 mV sigma from the kit's 2.2 mV um for PMOS threshold. Wide loads hold their share to about 0.15 mV. Output near 0.27 V keeps the pair saturated at 31 mV. Gain about 4 |
| Second stage | 32u/0.5u pair (ng 8), 40 uA tail, rppd 1u x 80u loads | Isolates the first stage from the latch kick. Gain about 5.7, output near 0.34 V |
| StrongARM | 16u/0.13u tail, 8u/0.13u inputs, 3u PMOS and 1.5u NMOS cross pair, 1u resets | Fast regeneration. Its offset is divided by the total gain of about 23 |
| SR latch | NOR inputs from la and lb, NAND pair, output inverter | The spare NOR input on the la side is tied low so both latch outputs see the same load. The lb NOR also takes the inverted en, which forces out low |
| Input caps | cap_cmim 26u x 26u on each input | Keep the latch kick on a high-impedance vhalf from carrying into the next decision |

The total current with en high is 110 to 173 uA over the corners, of which 140 uA are static at tt.

## Results

All figures are schematic, from bench/tb_cmp.sp with inn behind 5 kohm and inp behind 25 ohm, at the three corners without mismatch. Offset is the trip point of inp minus inn, found by bisection to 4 uV. Decision time runs from clk at mid supply to out at mid supply with inp toggling 0.1 mV on either side of the trip point, the worse of the rising and falling output.

| Corner | Offset at 31 / 100 / 225 mV (mV) | Decision time (ns) | Kick on inn, peak (mV) | Kick on inp, peak (mV) | Current on (uA) | Current off (uA) |
|---|---|---|---|---|---|---|
| tt | 0.072 / 0.076 / 0.076 | 0.58 | 2.35 | 1.05 | 137 | 0.26 |
| ss_hot | 0.061 / 0.068 / 0.072 | 0.89 | 2.34 | 0.73 | 111 | 0.26 |
| ff_cold | 0.064 / 0.068 / 0.068 | 0.41 | 2.64 | 1.55 | 173 | 0.27 |

The offset above is the systematic part, from the unequal source impedances of the two inputs. Mismatch figures from 8 fixed-seed samples are in the table below.

| Corner, 8 samples | Mean offset (mV) | Sigma (mV) | 3 sigma (mV) | Range (mV) | Worst decision time (ns) |
|---|---|---|---|---|---|
| tt, 31 mV | -0.075 | 0.446 | 1.34 | -0.811 to 0.342 | 0.60 |
| tt, 100 mV | -0.072 | 0.434 | 1.30 | -0.799 to 0.334 | |
| tt, 225 mV | -0.074 | 0.425 | 1.28 | -0.791 to 0.322 | |

Eight samples fix sigma only to within about a factor of 0.7 to 1.7. A DC run of the two amplifier stages alone over 30 to 60 seeds (transistors 0.32 mV, resistors 0.15 mV, referred to the input) agrees with about 0.38 mV once the latch is added. The mismatch runs at ss_hot and ff_cold have not been made yet.

## Input settling

Each input carries about 2 pF (the cap_cmim and the 96u/1u gate). On inp behind the replica (about 25 ohm) that settles in well under a clock. On vhalf behind 5 kohm the time constant is about 10 ns. Because vhalf does not move during a search, only the first decision after en or after a swing code change needs that time, and the regulator settle step covers it.

The amplifier stages themselves need more than half a word clock after an input step, and a kick on vhalf that depends on the decision stays on it for several strobes. With inn behind 9.8 kohm and the strobe half a word clock after each 2.1 mV step, the trip point moved by one whole step in the direction of the step, so the logic takes each search decision 1.5 word clocks after the code step (the note on the logic's calibration model).

The average shift of inn over five clocks after enable reads 0.18 to 0.40 mV in the kickback run. That run starts measuring 40 ns after en, which is only four time constants of inn, so the figure can still hold part of the settling from the enable step. The two parts have not been separated. The bisection runs start with en high from the DC point and include any steady shift in the offset they report.

## Running the bench

Run the bench through the sign-off tool at each corner, for example from the project root:

    signoff sim CONFIG cmp --corner ss_hot --samples 8

It prints `offset_mv_cm31`, `offset_mv_cm100`, `offset_mv_cm225`, `decision_ns` (the worst of the three common modes) and the kickback and current figures for each common mode. A value of 99 marks a trip point outside 4 mV or a decision that was missing or late by more than 3 ns.
