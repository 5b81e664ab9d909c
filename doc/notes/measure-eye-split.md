# Eye split by sign at each phase

## What failed

Sorting the samples at each phase into ones and zeros by their own sign, and taking the lowest one minus the highest zero, does not detect a closed eye. That split always finds a gap around 0 V, so every phase looks open and the width is always 1 UI.

The closed case is the synthetic waveform of `test_closed_eye_stays_closed`, PRBS7 at 2.4 Gb/s and 100 mV through a first-order low pass of 2 UI, where an isolated bit never reaches 0 V. Measured from 10 to 370 UI, the per-phase split gave 64 open phases of 64 and a height of 4.87 mV (Python on the synthetic waveform, no simulation).

## Cause

The split at each phase judges every sample by the value being measured, so no sample can ever land on the wrong side of 0 V.

## Fix

Each bit is now judged by its sign at one decision point and followed 1 UI either side of it, and a phase counts as open only when every one stays above 0 V and every zero below it. The same waveform now gives 0.063 UI and 4.1 mV, and both polarities give the same figures. A bit that is wrong over its whole UI still cannot be seen from the waveform alone, so `compare_bits` catches it as a bit error.
