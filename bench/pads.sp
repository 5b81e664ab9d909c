* Transmitter pad and bench receiver

.subckt tx_pad pad
* pad with ESD
cpad pad 0 200f
.ends tx_pad

.subckt rx_bench inp inn
rterm inp inn 100
cpadp inp 0 250f
cpadn inn 0 250f
.ends rx_bench
