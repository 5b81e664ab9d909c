# Driver common mode

The drv_cm bench measures the transmitter's common mode at the pads on PRBS7, with both driver sides into the usual transmitter test load. Each pad carries its 200 fF and 50 ohm to a common node that is decoupled to ground, so the load terminates the common mode as well as the difference. The lane's bench receiver terminates only the difference, and a common-mode dip returns from it about one UI later, which is why the row sits on this bench and not on the lane (Tahven lane architecture, Output stage).

## Circuit

The deck is built from `spice/tx_lane.sp` at every run. It keeps both tx_predrv and tx_drv instances with the data, gate and pad routes and the wiring resistances that tx_lane places around them, and it leaves out the clocks, the serialiser, tx_mux41, tx_vreg and every route that reaches only them. tx_drv is the extracted netlist of its drawing, as the sign-off configuration supplies it through its layout key. A tx_lane port that reaches the driver sides and that the bench does not drive stops the bench with the port's name. A `park` input, if tx_predrv takes one, is held low.

| Setting | Value |
|---|---|
| Leg code | 48 for PU and PD, split into main and post legs as tx_deemph does |
| k | 0 and LONG_K from tx_regs (13 today), one run each |
| Vs | 400 mV (swing code 27) from a stand-in source behind 1 ohm, with the regulator's 199 pF MIM decap on Vs |
| Data | PRBS7 on dm and dmb, dp and dpb one UI behind them, bench sources behind 200 ohm, 40 ps edges |
| hs_en, code inputs | high through 200 ohm, code levels through 1 kohm |
| Load | 200 fF pad and 50 ohm from each pad to the common node, 500 pF from the common node to ground |
| Settling | 264 UI of data before the window |
| Window | one PRBS7 period (127 UI) |

The common node starts at the common mode of the DC state, which at tt lies about 9 mV above the mean that the data settles to, because every transition pulls both pads down. The node moves through about 50 ohm against its decap, a time constant of about 25 ns, so 264 UI leave about 0.1 mV of that move across the window. In the runs below the common node ended the window within 0.1 mV of where it started it, and the pads' common mode within 0.05 mV. A smaller decap settles faster but holds the common node less well at the pattern's lowest frequencies. With k = 13 at tt, 200 pF after 96 UI gave 55.97 mV peak to peak, 1 nF in a hand run with the common node started at its settled level gave 54.49 mV, and 500 pF gives 54.91 mV. The rms above 450 MHz was the same to 0.02 mV in all three.

## Figures

`model.measure.common_mode` takes the mean of the two pads over the window, removes its mean, and returns its peak to peak and its rms above 450 MHz from the window's own spectrum.

| Figure | Meaning |
|---|---|
| tx_cm_pp_mv | peak to peak of the common mode over the window, the worse of the two runs (row tx_cm_pp, at most 20 mV) |
| tx_cm_hf_mv | rms of the common mode above 450 MHz, the worse of the two runs (printed) |
| tx_cm_pp_mv_k0, tx_cm_pp_mv_long, tx_cm_hf_mv_k0, tx_cm_hf_mv_long | the same for each run |
| vs_min_mv_k0, vs_min_mv_long | lowest Vs over the window |
| long_k, tx_drv_extracted | LONG_K as read from tx_regs, and 1 when tx_drv is its extraction |
| cpu_minutes | CPU time of the bench and both simulations |

The bench fails when ngspice reports an error, when a column of its waveform file is missing or not a number, or when the run ends before the window does. It writes `drv_cm.png` into its run folder, with both pads and their common mode over 8 UI around the largest excursion of each run.

## Running it

You run one corner with

```
signoff sim -j 1 signoff/tahven.toml drv_cm --corner tt
```

Each run folder holds the deck, the log and `pads.txt` (outp, outn, Vs and the common node from two UI before the window). The bench takes 5.6 CPU minutes at tt, 5.9 at ff_cold and 6.3 at ss_hot for both runs, and its time-out is 19 minutes.

## Results before the pre-driver change

The figures below come from the extracted tx_drv as it was drawn, with the 10u pull-down switch, and the schematic tx_predrv of commit 89b71cf, in a run of 2026-12-22. `signoff sim` refuses an extraction that does not match the schematic, and the schematic of tx_drv already had the 3.4u pull-down switch, so the run used a copy of that commit with the tx_drv schematic of the drawing (the parent of commit 5767ca9). Each corner was run on its own with the command above, given its own folder with `--out`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tx_cm_pp_mv, k = 0 | 57.3 mV | 52.2 mV | 60.4 mV |
| tx_cm_pp_mv, k = 13 | 54.9 mV | 49.7 mV | 56.4 mV |
| tx_cm_hf_mv, k = 0 | 10.45 mV | 10.59 mV | 10.06 mV |
| tx_cm_hf_mv, k = 13 | 8.79 mV | 8.77 mV | 8.52 mV |
| Lowest Vs, k = 0 and k = 13 | 397.2 and 395.7 mV | 397.5 and 396.2 mV | 396.8 and 395.1 mV |

The row's 20 mV is missed by about three times at every corner, and k = 0 is the worse run at each. The plot `doc/plots/tx_cm_before_tt.png` shows the cause. Each pad falls in a few tens of ps and rises several times more slowly, because the pull-up turns on only once its gate is a threshold above the pad, while the pull-down turns on early in its gate's rise. At every transition the falling pad arrives long before the rising one, so both pads dip together by about 50 mV and recover over the UI. The fix belongs to the pre-driver, which must drive the pull-up gates so that each pad's rise comes within 1.5 times its fall and the pull-up turning on coincides with the pull-down turning off. The offset between the pull-up and pull-down gates is then chosen on this bench.

## Results with the gated pre-driver

The figures below come from the CI run of commit 883acd9 (`.ci/run` on a clean clone), with the extracted tx_drv and the schematic tx_predrv, whose bus fronts delay every bus's rising edge by one inverter (the third edge offset of the note on the pre-driver and output stage).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tx_cm_pp_mv, k = 0 | 8.32 mV | 6.97 mV | 12.51 mV |
| tx_cm_pp_mv, k = 13 | 8.30 mV | 6.82 mV | 12.49 mV |
| tx_cm_hf_mv, k = 0 | 1.50 mV | 1.12 mV | 2.05 mV |
| tx_cm_hf_mv, k = 13 | 1.46 mV | 1.02 mV | 1.90 mV |
| Lowest Vs, k = 0 and k = 13 | 397.5 and 395.9 mV | 397.8 and 396.4 mV | 397.1 and 395.2 mV |
| CPU minutes | 6.4 | 6.4 | 6.4 |

The row is met at every corner with 7.5 mV to spare at ff_cold, the worst. The plot `doc/plots/tx_cm_after_tt.png` shows what is left: a dip of a few mV at each transition, where the two pads cross.
