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
