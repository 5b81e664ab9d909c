# ser8 capture in tx_mux21

Each tx_mux21 captures both of its inputs on the ck300 rising edge. d0 goes through one latch that closes on that edge, and d1 through a flop on the same edge, so the two bits of a pair share one sampling instant. The select then sends d0 while ck300 is high and d1 while it is low. Capturing d0 and d1 at two instants half a ck300 period apart would leave 3.33 ns minus 1.67 ns for setup and hold together, less than the 2.0 ns that 30 % of the sclk period on each side needs.

## Capture edge and sclk

The capture edge is the ck300 rising edge at tx_ser84. It must come 2.2 to 2.53 ns after the sclk rising edge that launched the word, because the logic's data arrives 0.2 to 1.2 ns after that edge. tx_clkdiv places it about 2.4 ns after the sclk rising edge, which is the same as 0.93 ns before the next sclk rising edge. A word launched on one sclk edge therefore reaches q during the following ck300 period, and its bit 0 starts on dm about 3.7 ns after the launching sclk edge at tt.

| Figure (tb_ser, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Measured launch after sclk (ns) | 0.31 | 0.10 | 0.45 |
| Capture edge after sclk (ns) | 2.41 | 2.36 | 2.44 |
| Setup to the 1.2 ns end of the launch window (ns) | 1.21 | 1.16 | 1.24 |
| Hold from the 0.2 ns start of the next window (ns) | 1.12 | 1.17 | 1.09 |
| q switching after ck180 (UI) | -0.23 to -0.01 | 0.06 to 0.38 | -0.42 to -0.29 |
| Retiming margin in tx_mux41 (UI) | 0.72 | 0.66 | 0.54 |
| Bits compared on dm and dp | 176 | 176 | 176 |
| Bit errors on dm and on dp | 0 and 0 | 0 and 0 | 0 and 0 |
| First bit on dm after the launching sclk edge (ns) | 3.69 | 3.60 | 3.71 |
| Energy of tx_clkbuf with tx_clkdiv (pJ/bit) | 0.202 | 0.177 | 0.229 |
| Energy of tx_ser84 (pJ/bit) | 0.017 | 0.015 | 0.020 |
| Energy of tx_mux41 (pJ/bit) | 0.164 | 0.144 | 0.186 |

The ser8 sources in tb_ser are timed from the sclk edges of a tt run, so the measured launch moves by a few tens of picoseconds at the other corners. Two copies of the deck that launched at 0.2 and 1.2 ns checked both ends of the window. They are now the deck's launch parameter (0.3 ns by default), which you set with `.param launch=0.2n` or `1.2n`. Both copies were run at tt only, and both sent 176 bits with no error on dm or dp.
