# tx_mux41 edge timing

tx_mux41 retimes q0 and q1 on the ck270 rising edge and q2 and q3 on the ck90 rising edge with master-slave flops, and copies q3 again on ck270 and q1 again on ck90 for the post windows 0 and 2. Each of the four outputs (dm, dmb, dp, dpb) has its own 4:1 select of four clocked inverters, so that the complement pairs go through identical paths. The clocked inverter of window k conducts while ck k is high and ck k+1 is low, with the clock devices next to the output node and the data device at the rail. Two inverters then drive each output, and weak cross-coupled pairs tie dm to dmb and dp to dpb.

## Results with 0x0086 repeated

| Figure (tb_mux41, schematic) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| min_pulse_dm_ui | 0.853 | 0.737 | 0.908 | at least 0.5 |
| min_pulse_dmb_ui | 0.934 | 0.871 | 0.947 | at least 0.5 |
| min_pulse_dp_ui | 0.923 | 0.847 | 0.956 | at least 0.5 |
| min_pulse_dpb_ui | 0.969 | 0.933 | 0.969 | at least 0.5 |
| edge_pp_dm_ui | 0.147 | 0.263 | 0.092 | at most 0.05 |
| edge_pp_dp_ui | 0.135 | 0.190 | 0.089 | at most 0.05 |
| skew_dm_ps | 22.2 | 33.3 | 12.9 | under 10 |
| skew_dp_ps | 14.1 | 23.1 | 6.7 | under 10 |
| energy_mux41_pj | 0.177 | 0.155 | 0.201 | at most 0.6 |
| energy_clkbuf_pj | 0.289 | 0.255 | 0.328 | see below |

Each output drives 40 fF for two pre-driver inputs plus its own 20 fF route. No runt appears on dp or dpb, so the second copies remove the race of the post windows 0 and 2. energy_clkbuf_pj includes tx_clkdiv held in reset as the load on ck90, and is an upper bound of the clock share of tx_mux41.

## Still open: duty cycle and skew

The edge placement error and the complement skew are not met. Two causes were seen in the tt waveforms. ck90 arrives about 20 ps late because tx_clkdiv clocks its flops from ck90 directly, and the net carrying the ckb270 driver arrives about 24 ps late because its middle stage also drives the larger ck90 driver. The select node also rises through three series PMOS devices more slowly than it falls through three series NMOS devices, so a rising output comes 20 to 50 ps later than a falling one and the complement pairs do not cross together. The cross-coupled pairs reduced the tt skew from 29 to 22 ps on dm and from 26 to 14 ps on dp.

The next steps are a wider PMOS stack in the clocked inverters (about 1.5 times), a separate middle stage for the ck90 driver in tx_clkbuf, and an input inverter in tx_clkdiv that loads ck90 like the other phases, with its delay taken back from the ck300 path.
