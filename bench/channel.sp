Tahven channel loss and pulse response

.include bench/pads.sp
.include bench/channel_short.sp
.include bench/channel_long.sp

* Loss: 100 ohm differential source and load, no pads.
* The AC EMF is 2 V differential, so v(out) is SDD21.
vsap sap 0 dc 0 ac 1
vsan san 0 dc 0 ac 1 180
rsap sap short_ap 50
rsan san short_an 50
xshort_ac short_ap short_an short_acp short_acn channel_short
rshort_ac short_acp short_acn 100

vlap lap 0 dc 0 ac 1
vlan lan 0 dc 0 ac 1 180
rlap lap long_ap 50
rlan lan long_an 50
xlong_ac long_ap long_an long_acp long_acn channel_long
rlong_ac long_acp long_acn 100

* Pulse: 1 V differential EMF, 40 ps edges (0 to 100 %), 416.7 ps at 50 %,
* 50 ohm per side, tx_pad at the source and rx_bench at the far end.
vptp ptp 0 pwl(0 0 100p 0 140p 0.5 516.7p 0.5 556.7p 0)
vptn ptn 0 pwl(0 0 100p 0 140p -0.5 516.7p -0.5 556.7p 0)
rptp ptp short_tp 50
rptn ptn short_tn 50
xshort_padp short_tp tx_pad
xshort_padn short_tn tx_pad
xshort_tr short_tp short_tn short_rxp short_rxn channel_short
xshort_rx short_rxp short_rxn rx_bench

vltp ltp 0 pwl(0 0 100p 0 140p 0.5 516.7p 0.5 556.7p 0)
vltn ltn 0 pwl(0 0 100p 0 140p -0.5 516.7p -0.5 556.7p 0)
rltp ltp long_tp 50
rltn ltn long_tn 50
xlong_padp long_tp tx_pad
xlong_padn long_tn tx_pad
xlong_tr long_tp long_tn long_rxp long_rxn channel_long
xlong_rx long_rxp long_rxn rx_bench

.control
set num_threads=1
set noinit
option klu
set wr_singlescale
set wr_vecnames

* Run the loss at 1.2 GHz and the sweep for the plot
ac lin 1 1.2g 1.2g
let short_sdd21 = v(short_acp) - v(short_acn)
let long_sdd21 = v(long_acp) - v(long_acn)
wrdata channel_loss.txt short_sdd21 long_sdd21
ac dec 40 10meg 5g
let short_sdd21 = v(short_acp) - v(short_acn)
let long_sdd21 = v(long_acp) - v(long_acn)
wrdata channel_sdd21.txt short_sdd21 long_sdd21

* Run the pulse
tran 1p 8n 0 2p
let short_pulse = v(short_rxp) - v(short_rxn)
let long_pulse = v(long_rxp) - v(long_rxn)
wrdata channel_pulse.txt short_pulse long_pulse
.endc

.end
