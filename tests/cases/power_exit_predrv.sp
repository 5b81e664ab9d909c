* Pre-driver ports only

.subckt tx_predrv vdd vss dm dmb dp dpb hs_en park mup0 gmup0
rstub gmup0 vss 1k
.ends tx_predrv
