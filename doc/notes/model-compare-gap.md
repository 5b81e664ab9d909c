# Model against the transistor lane on the long channel

## What failed

The compare bench at ss_hot (`signoff sim signoff/tahven.toml compare --corner ss_hot`, 2026-12-20, schematic lanes at codes 54/49 and 50/49, LONG_K = 13, one PRBS7 period each) gave these figures, so model_agreement (at most 20 %) is not met on the long channel.

| Channel | Model eye over the lane's bits | Transistor eye | Error |
|---|---|---|---|
| long, code 27, k = 13 | 80.9 mV | 64.7 mV | 24.9 % |
| short, code 11, k = 0 | 143.9 mV | 132.8 mV | 8.3 % |

The run took 42 CPU minutes, of which the two lanes took about 20 minutes each.

## What was found

The model's eye was first taken without the serialiser's edge offsets. The bench now moves every edge by the offset that the mux deck measured for its window and direction. The lane does not report which window its first compared bit took, so the bench tries all four alignments and keeps the one that agrees worst. Evaluated again on the same lane waveforms (no new simulation), the model's eye became 78.0 to 79.6 mV on the long channel and 140.7 to 142.4 mV on the short channel, for errors of 22.9 % and 7.2 %. The serialiser's offsets therefore explain only about 2 mV of the 16 mV gap.

Sampled at each bit's centre over the same window, the model and the transistor waveforms agree closely on average (ratio 1.01, correlation 0.997, 3.8 mV rms difference on the long channel). The gap comes from a few bits that the transistor lane places 10 mV closer to 0 V than the model does. At the lane's sampling phase the smallest sample is 30.3 mV on transistors and 39.9 mV in the model. The model's statistical eye without noise or jitter, which covers every pattern, gives 69.3 mV, so one PRBS7 period does not hold the model's worst pattern, whereas the transistor lane closes to 64.7 mV within that period.

## Still open

The cause of those bits is not found yet. The effects that the model leaves out, and which should be checked in this order, are the regulator's data-dependent Vs (about 21 mV peak to peak under PRBS7 at ss_hot on an idealised load), the timing of the post path (dp and dpb), which the model takes to switch with the main path, and the pre-driver's gate skew between groups. The lane's result should also report the window of its first compared bit, so that the bench can take the one true alignment.
