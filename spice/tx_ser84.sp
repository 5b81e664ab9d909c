* tx_ser84

.subckt tx_ser84 vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b q0 q1 q2 q3

x0 vdd vss d0 d4 ck300 ck300b q0 tx_mux21
x1 vdd vss d1 d5 ck300 ck300b q1 tx_mux21
x2 vdd vss d2 d6 ck300 ck300b q2 tx_mux21
x3 vdd vss d3 d7 ck300 ck300b q3 tx_mux21

* routes: ser8 200 um from the logic, q 100 um to tx_mux41
cw_d0 d0 vss 40f
cw_d1 d1 vss 40f
cw_d2 d2 vss 40f
cw_d3 d3 vss 40f
cw_d4 d4 vss 40f
cw_d5 d5 vss 40f
cw_d6 d6 vss 40f
cw_d7 d7 vss 40f
cw_q0 q0 vss 20f
cw_q1 q1 vss 20f
cw_q2 q2 vss 20f
cw_q3 q3 vss 20f
.ends
