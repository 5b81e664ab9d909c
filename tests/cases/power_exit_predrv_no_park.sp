* Pre-driver ports without park

.subckt tx_predrv vdd vss dm dmb dp dpb hs_en spare mup0 gmup0
rstub gmup0 vss 1k
.ends tx_predrv
