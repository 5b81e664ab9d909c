# Lane DC point with the phases in quadrature

## What failed

Once every bench started its phases in quadrature (ck180_in and ck270_in high, the state just before ck0 rises), the first CI run with the drawn blocks in the lane (clean clone of commit 8d17bac, 2026-12-22) failed two rows that earlier runs had met:

- lane_long_vs_high at tt: Vs reached 431.4 mV in the comparison window, against 420 mV.
- latency at tt and ss_hot: the bench stopped because the differential crossed zero at 4.43 and 4.89 ns, just after STATUS[4], where it must stay low until the idle word.

## Cause

At the DC point every phase stands still, and the solver is free to put a flop that holds its data on its metastable point. With the phases in quadrature it did so in tx_mux41 and in tx_mux21. A Sparse operating point of the long lane deck of that run gave, at all three corners and in both quadrature states, dp and dpb both at about 1.1 V and a dozen nodes of tx_mux41 at 0.25 to 0.95 V, and q0 to q3 at 1 while ser8 was 0. With dp and dpb both high, the post pull-ups and pull-downs of both sides are on at once, so the regulator carries their shoot-through at the DC point. When tx_mux41 settled in the first nanosecond, that load went away and Vs rose from 398 to 474 mV, and it was still at 431 mV when the window opened at 25 ns. The 1s held in tx_mux21, which tx_clkdiv does not clock before its reset falls at 1.38 ns, reached the pads from 1.2 to 4.9 ns, across STATUS[4].

With all four phases low, as before, the same deck had found dm and dmb, and dp and dpb, at opposite rails at every corner.

## Fix

The lane deck (`bench/lane.py`, used by the lane and latency benches) sets `.ic` on the serialiser while the DC point is solved: each tx_mux21 of tx_ser84 storing 0 (xa and xm high, ya, ym and ys low, xs high, q low), and tx_mux41's outputs at a repeated 0 (dm and dp low, dmb and dpb high). An `.ic` without `uic` only holds those nodes during the operating point, so from the first time step every node is free and the logic's data takes over. In a run of the latency deck at ss_hot, Vs then stayed within 391 to 399 mV over the first 12 ns, the pads showed one short pulse at 1.5 to 2.5 ns from tx_mux41's own flops, and stayed low from 2.6 ns to the idle word at 8.3 ns. The second CI run (clean clone of commit 46079e2) holds both rows at every corner. tests/test_lane.py checks that both decks of a lane bench carry the five `.ic` lines before `.control`.
