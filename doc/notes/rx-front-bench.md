# Receiver front-end bench

The front-end bench (`bench/rx_front.py`, bench `rx_front` in `signoff/rx.toml`) judges the receiver's first blocks on the signal that the lane sends. A bench transmitter drives each board's channel, and rx_term, rx_ctle and four rx_samp receive it. The bench counts the samplers' errors against the PRBS7 sent, at every corner and on both channels in one run. Its rows ask for 0 errors in 254 bits on each channel.

## How it works

For each profile the bench runs these steps at the corner, each in its own folder under the run's folder.

1. The logic's calibration against the model gives the transmitter's held codes, as in the lane benches (`lane.model_codes`).
2. The block decks of the lane benches measure the regulator's Vs, the driver's DC levels at the profile's swing code and k, and the pad edge (`blocks.regulator_levels`, `blocks.driver_levels` and `blocks.pad_edges`).
3. A DC deck sweeps rx_term over codes 1 to 63 with the pads held 25 mV either side of the transmitter's common mode, and the bench keeps the code whose mean resistance a side is nearest 50 ohm.
4. A first transient finds the eye centre at the rx_ctle outputs over one PRBS7 period, with the samplers held in reset as its load.
5. A second transient runs the four samplers on bench phases whose rising edges (at 50 %) sit at that centre, and compares their decisions with the bits sent.

| Setting | Long profile | Short profile |
|---|---|---|
| Swing code and k | 27 and LONG_K | 11 and 0 |
| Channel | bench/channel_long.sp | bench/channel_short.sp |
| rx_ctle peak[1:0] | 00 | 01 |
| rx_samp trim[4:0] | 16 | 16 |

The bench transmitter is a PWL source behind 50 ohm on each side, loaded by tx_pad and the 20 fF pad route as in the lane. Its differential EMF takes a main and a post tap from the driver's DC levels on a transition bit and on a repeated bit (`eye.driver_taps` at 50 ohm), so that the levels into a 100 ohm termination equal the measured ones. Each change of level is a raised-cosine edge from the bit boundary, whose duration `blocks.fit_emf_edge` fits to the mean of the measured 20 to 80 % rise and fall at 50 ohm. The EMF's common mode is the pads' common mode on a transition bit in the levels deck, where only the difference is terminated, so the receiver sees the lane's Vs/2. The source carries no jitter and no common-mode noise of the driver.

The bench runs without mismatch, so rx_ctle's input offset and the samplers' own offsets are not in it, and each sampler keeps its middle trim code.

The receiver pads are 250 fF a side, as in the bench receiver of the lane benches. Each rx_ctle output carries 20 fF of route to the samplers, and each q and qb 12 fF, the route and the gates of a clocked inverter that the sampler's own bench puts there. The phases come from `benchlib.phase_sources` behind 50 ohm with 50 ps edges.

The bits start 1 ns into the run, and the window opens 16 ns later. Bit k of the window is taken by sampler k mod 4 (ck0, ck90, ck180 and ck270), and its q and qb are read 3 UI after the decision, inside the period that the SR latch holds. A q or qb within 30 % of vdd/2, or equal to its complement, fails the run. The decisions are aligned to the PRBS7 sent with the lane bench's alignment (`lane.align`), which must find one best offset with a delay from the source of 0 to 15 ns and at least 16 bits sent before the window.

## Figures

| Figure | Meaning |
|---|---|
| bit_errors_long, bit_errors_short | Samplers' decisions that differ from the bits sent |
| compared_bits_long, compared_bits_short | Bits compared, two PRBS7 periods (254) |
| eye_height_PROFILE_mv, eye_width_PROFILE_ui | Eye at the sampler inputs (rx_ctle outputs) over the window of the second run |
| pad_eye_height_PROFILE_mv, pad_eye_width_PROFILE_ui | Eye at the receiver pads over the same window |
| energy_PROFILE_pj | Energy per bit of rx_ctle and the four rx_samp, from their own supplies over the window |
| energy_ctle_PROFILE_pj, energy_samp_PROFILE_pj | The two parts of it |
| term_code_PROFILE, term_ohm_PROFILE | rx_term's code and its mean resistance a side at the pads' common mode |
| phase_PROFILE_ps | Eye centre after the window start, where ck0 rises |
| output_common_mode_PROFILE_mv | Mean rx_ctle output common mode over the window |
| cal_status_PROFILE, pu_code_PROFILE, pd_code_PROFILE, pad_common_mode_PROFILE_mv | The bench transmitter's calibration and common mode |
| cpu_minutes | The whole run, both channels |

rx_term draws no supply current, so it sits on the bench levels with the ties. The phases, the ties and the transmitter are bench sources and count in no energy.

Run one corner with `signoff sim signoff/rx.toml rx_front --corner tt`. Every simulation, missing file, unparsed line and closed eye at the rx_ctle outputs fails the bench.

## Results

With the samplers' preamplifier of the design (an 8u pair, narrowed so that four samplers leave rx_ctle its gain), the CI run of commit 749bc0e gave 0 errors on both channels at the three corners. The eye at the sampler inputs was 139.2, 157.1 and 166.0 mV high and 0.67, 0.66 and 0.66 UI wide on the long channel at ss_hot, tt and ff_cold, and 267.2, 315.9 and 367.4 mV and 0.88, 0.89 and 0.91 UI on the short one. rx_ctle and the four samplers drew 0.79, 1.03 and 1.36 pJ/bit in the long profile, and the bench took 6.2 to 6.9 CPU minutes a corner. The runs below are earlier, with the samplers' 24u preamplifier pair and before it.

These figures come from `signoff sim` runs of 2026-12-23 on commit 0e61ad6 (main at 620cb7d, with rx_term, rx_ctle and the sized rx_samp), one corner a run, tt and ss_hot side by side and ff_cold alone. rx_term, rx_ctle and rx_samp are simulated from their schematics. The transmitter's block decks simulate tx_drv extracted and tx_predrv, tx_vreg, tx_zcal_rep and tx_zcal_cmp from their schematics.

| Figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| Transmitter codes PU/PD, long and short | 52/52 and 49/52 | 46/47 and 44/46 | 41/42 and 40/42 |
| Pad common mode, long and short | 198.2 and 99.0 mV | 198.0 and 99.2 mV | 198.4 and 99.1 mV |
| rx_term code, long and short | 54 and 53 | 48 and 47 | 42 and 41 |
| rx_term a side, long and short | 50.41 and 49.62 ohm | 49.71 and 49.58 ohm | 50.18 and 50.53 ohm |
| Eye at the pads, long | 74.5 mV, 0.79 UI | 77.4 mV, 0.80 UI | 78.7 mV, 0.79 UI |
| Eye at the sampler inputs, long | 86.7 mV, 0.70 UI | 113.2 mV, 0.68 UI | 147.1 mV, 0.66 UI |
| Eye at the pads, short | 136.7 mV, 0.97 UI | 137.9 mV, 0.97 UI | 141.5 mV, 0.97 UI |
| Eye at the sampler inputs, short | 189.7 mV, 0.78 UI | 242.3 mV, 0.88 UI | 301.0 mV, 0.92 UI |
| rx_ctle output common mode, long and short | 284.3 and 286.1 mV | 298.9 and 300.2 mV | 316.8 and 313.8 mV |
| Energy, rx_ctle and four rx_samp, long | 0.403 + 0.181 = 0.584 pJ/bit | 0.536 + 0.211 = 0.748 pJ/bit | 0.719 + 0.246 = 0.965 pJ/bit |
| Energy, rx_ctle and four rx_samp, short | 0.410 + 0.181 = 0.591 pJ/bit | 0.543 + 0.212 = 0.756 pJ/bit | 0.727 + 0.247 = 0.975 pJ/bit |
| Bit errors, long and short | 0 and 0 of 254 | 0 and 0 of 254 | 0 and 0 of 254 |
| CPU minutes, long + short | 4.67 + 2.72 = 7.41 | 4.74 + 2.87 = 7.64 | 3.55 + 2.80 = 6.38 |

The eyes at the pads agree with the lane benches' (69.0 to 77.5 mV and 0.78 to 0.80 UI long, 132.1 to 141.1 mV and 0.90 to 0.96 UI short in the CI run of commit 883acd9). They come out a few mV higher here, because the bench transmitter has no serialiser jitter and no supply or common-mode noise.

The eye at the sampler inputs is measured over every phase of the UI, so it includes the kick that each sampler puts on the rx_ctle outputs when it regenerates, after its own decision. With the sized rx_samp (its bench puts 100 to 250 fF on each rx_ctle output for four samplers) the long eye there fell from 149.5 to 86.7 mV at ss_hot and from 166.5 to 113.2 mV at tt, against the first rx_samp on commit ac1aa20 with the same rx_ctle. The samplers still take every bit.

The eye at the sampler inputs is also narrower than at the pads, 0.66 to 0.70 against 0.79 UI on the long channel and 0.78 to 0.92 against 0.97 UI on the short one. The transmitter already de-emphasises the long channel by LONG_K, and rx_ctle's long setting peaks on top of it, so the edges are over-equalised. The short setting (code 01) peaks by about 2 dB on a channel of 3 dB. Code 11 of an earlier rx_ctle as the short setting gave 0.95 UI on the short channel (commit 754c2fc, first rx_samp). How much the two settings should peak against the transmitter's k, and how much kick the front end can take, is for the design of rx_ctle and rx_samp to weigh.

A hand run at slow devices, -40 C and 1.14 V (`--corner ss_hot --at temp=-40 --at vdd=1.14`, worst-case passives, commit ac1aa20 with the first rx_samp), the case that the design review names for the front end (Design review of the lane plan, Review of the receiver slice plan), gave 0 errors on both channels. The eye at the sampler inputs was 161.1 mV and 0.62 UI long and 328.0 mV and 0.84 UI short, the rx_ctle output common mode 287 mV, and the run took 7.4 CPU minutes. It has not been repeated with the sized rx_samp.

To check that the rows can fail, a hand run at tt on commit 6594f35 (the earlier rx_ctle and the first rx_samp) moved the four phases half a UI from the centre that the bench found (a script in the run folder that wraps the bench's centre step, long channel only). The samplers then decided near the crossings and the bench counted 24 errors in 254 bits.

Each corner's CPU time splits into about 25 s of transmitter block decks and calibration a profile, under 1 s for the termination sweep, 40 to 60 s for the centre run and 1.5 to 3 minutes for the sampling run, whose four StrongARM latches set the time step. The runs took 6.4 to 7.7 minutes of wall time, against the bench's time-out of 25 minutes.

Before the cells were on main the bench ran on behavioural stand-ins (ideal termination, a linear rx_ctle with one zero and one pole, and an ideal comparator into a flip-flop), which gave 0 errors at every corner in about 1.6 CPU minutes a corner. Those stand-ins are no part of the project.
