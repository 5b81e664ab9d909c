# Divider timing and the q switching point

tx_clkdiv divides the buffered ck90 by 2 for ck300 and ck300b, and by 4 for wclk. The divide-by-2 flop toggles on every ck90 rising edge. A second flop (b) toggles while a is low, so b rises together with a. Both are retimed on the ck90 falling edge to give sclk and wclk, which therefore rise together. With rst high every flop is held low. After rst falls, the first ck90 rising edge raises ck300, and the next falling edge raises sclk and wclk for the first time.

ck90 is the divided phase because tx_mux21 switches q about one stage delay after each ck300 edge, and q must switch at the ck180 edge within 0.5 UI. Dividing ck90 puts that delay (about 400 ps) one UI ahead of ck180.

## Timing relations

| Relation | tt | ss_hot | ff_cold |
|---|---|---|---|
| ck300 rising edge after ck90 rising edge (ps) | 270 | 374 | 203 |
| ck300 falling edge after ck90 rising edge (ps) | 329 | 456 | 235 |
| ck300 rising edge (tx_mux21 capture) after sclk rising edge (ns) | 2.42 | 2.37 | 2.45 |
| q switching after ck180, range (UI) | 0.00 to 0.03 | 0.39 to 0.43 | -0.28 to -0.27 |

Figures are schematic, from a short deck with tx_clkbuf, tx_clkdiv, tx_ser84 and tx_mux41 at each corner. The logic launches ser8 0.2 to 1.2 ns after the sclk rising edge, so the capture edge must fall 2.2 to 2.53 ns after that edge for 1.0 ns (30 % of the sclk period) of setup and of hold.

## What failed first

The first cut took ck300 from the slave output of the toggle flop through two inverters and ck300b from the inverted storage node. In tb_ser at tt (schematic) ck300b led ck300 by about 100 ps, so q switched 10 to 145 ps after ck300 depending on edge and polarity. ck300 also came 486 ps after ck90, and q reached ck180 plus 0.64 to 0.72 UI at ss_hot, outside the 0.5 UI window.

The fix has three parts. Both ck300 and ck300b now leave the same storage node, one through two inverters and the other through a pass gate and one inverter, with a weak cross-coupled pair on the outputs. The flops take ck90 itself and one inverted copy instead of two local inverters. The select of tx_mux21 drives q directly from the inverted latch nodes, one stage less. The table above shows the result.

Removing the second local clock inverter leaves about 55 ps between the ck300 rising and falling edges at tt. It costs no margin at the capture edge, but it loads ck90 with the flop clocks directly, which makes ck90 late in tx_clkbuf (see the tx_mux41 edge timing note).

## On its own branch of tx_clkbuf

tx_clkdiv no longer loads ck90. It takes its clock (ckdiv) from its own 3.5u/7u inverter on the middle node of tx_clkbuf's 270 chain, which carries the same waveform as ck90, and each of the other three chains carries a dummy of the same inverter and load on its middle node. The figures below are from tb_ser (the 8:4 stage, tx_clkdiv and the extracted tx_mux41 of the pulse select, attempt 12) at each corner, and the delays are taken from the ck90 edge at the tx_mux41 pins. The run used a configuration of tx_mux41.toml with a bench `ser` that runs bench/tb_ser.sp with bench/ser_bits.py as its post script, under build/ (21 December 2026).

| Relation | tt | ss_hot | ff_cold |
|---|---|---|---|
| ck300 after ck90 rising, on ck90 before (ps) | 229 | 320 | 172 |
| ck300 after ck90 rising, on ckdiv (ps) | 214 | 292 | 163 |
| sclk after ck90 falling, on ck90 before (ps) | 332 | 471 | 241 |
| sclk after ck90 falling, on ckdiv (ps) | 356 | 503 | 259 |
| q switching after ck180 (UI) | -0.30 to -0.08 | -0.04 to 0.27 | -0.47 to -0.34 |
| ck300 rising edge after sclk rising edge (ns) | 2.31 to 2.42 | | |
| Retiming margin in tx_mux41 (UI) | 0.71 | 0.74 | 0.54 |
| Bit errors on dm and on dp, 176 bits | 0 | 0 | 0 |

The branch adds at most 32 ps at ss_hot, inside the 50 ps that the q budget allows. q stays within ck180 plus or minus 0.5 UI at every corner, with only 0.03 UI to spare at ff_cold, where q switches early. tb_ser is not part of CI.
