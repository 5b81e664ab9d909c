# Lane waveform measurements

The lane benches run ngspice transients and turn the waveforms into figures with `model/measure.py`. The PRBS7 pattern that the benches send and check comes from `model/prbs.py`. Both modules use NumPy only (matplotlib for the plot) and are tested by `tests/test_measure.py` and `tests/test_prbs.py`, which you run from the repository root with `.venv/bin/python -m pytest tests`.

## Typical use

You write the receiver pads and the supply current with `wrdata` (with `set wr_vecnames`, so that the header is checked), read them back, and measure over a window of at least two PRBS7 periods after settling:

```python
time, values = read_wrdata(path, ["v(rxp)", "v(rxn)", "i(vdd)"])
differential = values["v(rxp)"] - values["v(rxn)"]
figures = eye(time, differential, ui, t_start, t_stop)
received = slice_bits(time, differential, ui, figures.phase, t_start, bit_count)
result = compare_bits(received, prbs7(127))
energy = energy_pj_per_bit(time, values["i(vdd)"], vdd, t_start, t_stop, 2.4e9)
```

## Functions

| Function | Returns |
|---|---|
| `prbs7(n, seed=0x7F)` | `list[int]`, the first n bits of PRBS7 (x^7 + x^6 + 1) |
| `words(bits)` | `list[int]`, 16-bit words with word w bit i equal to stream bit 16w + i |
| `read_wrdata(path, columns)` | `(time, {name: values})` as NumPy arrays |
| `resample(t, v, ui, t0, samples_per_ui=64)` | `(grid, values)` on a uniform grid of ui/samples_per_ui from t0 |
| `eye(t, v, ui, t_start, t_stop, samples_per_ui=64)` | `EyeFigures(height_mv, width_ui, phase)` |
| `slice_bits(t, v, ui, phase, t_start, n_bits)` | `numpy.ndarray` of `uint8`, sampled at t_start + phase + k·ui and sliced at 0 V |
| `compare_bits(received, sent_pattern, max_error_rate=0.25)` | `BitComparison(errors, bits, delay)` |
| `energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bitrate, delivered_negative=True)` | `float`, pJ per bit |
| `load_energy_pj_per_bit(t, voltage, current, t_start, t_stop, bitrate)` | `float`, pJ per bit |
| `eye_plot(t, v, ui, t_start, t_stop, path, title)` | `EyeFigures` of the plotted eye, and a 600 x 400 PNG at path |

Times are in seconds and voltages in volts. A file or array that cannot be measured raises `WaveformError` (a `ValueError`), a missing file raises `FileNotFoundError`, and received bits that do not lock raise `LockError`.

## PRBS7

The generator holds seven bits s[6:0], with s[0] the newest bit sent. Each step sends s[6] xor s[5] and shifts it into s[0], so bit n equals bit n-6 xor bit n-7. From the default seed of all ones the stream starts with six zeros and a one (`0000001000001100`), and its first word is 0x3040. The period is 127 bits with 64 ones, and the state is never all zeros. The logic's tx_prbs7 must follow the same convention, so that a word stream from `words(prbs7(...))` matches it bit for bit.

## Reading wrdata files

Both ngspice layouts are accepted, a time column before every vector (the default) and one time column for all vectors (`set wr_singlescale`). You list the vectors in the order that `wrdata` wrote them. When the file has a header, its names must match (case is ignored), which catches a reordered `wrdata` line. The reader fails on an empty file, a row with a missing or non-numeric field, a NaN, a time that does not increase, and time columns that differ.

## Eye

The waveform is resampled at 64 points per UI from t_start and followed for 1 UI either side of a decision point. Each bit is judged one or zero by its sign at the decision point, and at every phase the vertical opening is the lowest of the ones minus the highest of the zeros over every UI in the window. The eye is open at a phase when every one is above 0 V and every zero is below it. The width is the span of open phases around the decision point, with its edges interpolated between samples. Every decision point in the UI is tried and the widest eye is kept.

| Figure | Definition |
|---|---|
| height_mv | Largest vertical opening over the open phases, in mV |
| width_ui | Horizontal opening at 0 V, in UI |
| phase | Centre of the horizontal opening, in seconds after t_start (below 1 UI) |

Note that `phase` is the centre of the horizontal opening, not the phase of the largest height. Behind a low-pass channel the height peaks late in the bit, and the centre is the better place to slice. Both figures are unchanged when the waveform is inverted. An offset moves the crossings of rising and falling edges apart, so it narrows the eye, and it leaves the height alone until it passes the inner level of one side. A waveform that never crosses 0 V raises `WaveformError`.

The eye is judged from the waveform alone. A bit that stays on the wrong side of 0 V for its whole UI cannot be told from a correct bit of the other value, so it appears as a bit error in `compare_bits` and not in the eye. Only trajectories that lie wholly inside [t_start, t_stop] are used, so the first and last UI of the window are lost.

## Bit comparison

`compare_bits` tries every delay d of a periodic sent pattern, compares received bit k with pattern bit (k - d) mod period, and keeps the delay with the fewest errors. It raises `LockError` when fewer than two periods (254 bits for PRBS7) are received, when the best delay has more than 25 % errors, or when two delays match equally well. An inverted or stuck stream therefore fails to lock and is never counted as a small error rate.

## Energy

The charge is the trapezoid integral of the supply current over [t_start, t_stop], with the window ends interpolated. It is multiplied by vdd and divided by the bits in the window, which must be a whole number (to 0.01 bit). By default `i_supply` is the ngspice branch current of the supply source, which is negative while the source delivers power (`i(vdd)` reads -2 mA for 1.2 V across 600 ohm). Pass `delivered_negative=False` for a current that is positive when drawn. A net charge back into the supply raises `WaveformError`, which catches a wrong sign convention.

`load_energy_pj_per_bit` integrates the product of a load's own supply voltage and the current it draws (positive when drawn, as an ngspice probe on the supply pin gives it) over the same window, for a load on a supply that moves, such as the drivers on Vs. A net energy out of the load raises `WaveformError`.

## Eye plot

`eye_plot` draws every trace of the window over 2 UI, starting half a UI before the eye centre, so that whole eyes are centred at 0.5 and 1.5 UI. The height and width are given in the title. The plot is drawn without antialiasing to keep the file small. The plots made while testing, with 250 to 360 traces, were 34 to 55 kB.
