"""Lane waveform measurements"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

DEFAULT_SAMPLES_PER_UI = 64


class WaveformError(ValueError):
    """A waveform file or array that cannot be measured."""


class LockError(RuntimeError):
    """Received bits that match no alignment of the sent pattern."""


class EyeFigures(NamedTuple):
    height_mv: float
    width_ui: float
    phase: float


class BitComparison(NamedTuple):
    errors: int
    bits: int
    delay: int


class CommonMode(NamedTuple):
    pp_mv: float
    hf_mv: float


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into (time, {name: values}).

    columns names the vectors in the order they were written. Both the
    default layout (a time column before every vector) and the
    wr_singlescale layout are accepted. When wr_vecnames wrote a header, its
    names must match columns.
    """
    path = Path(path)
    names = [str(name) for name in columns]
    if not names:
        raise ValueError("no columns requested")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")

    lines = [line.split() for line in path.read_text().splitlines()]
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not rows:
        raise WaveformError(f"{path}: file is empty")

    # Check the header, if any
    first_number, first_fields = rows[0]
    header = None
    if not _is_number(first_fields[0]):
        header = [field.lower() for field in first_fields]
        rows = rows[1:]
        if not rows:
            raise WaveformError(f"{path}: header but no data")

    # Work out the layout
    count = len(names)
    if header is not None:
        if header == [field for name in names for field in ["time", name.lower()]]:
            width, single = 2 * count, False
        elif header == ["time"] + [name.lower() for name in names]:
            width, single = count + 1, True
        else:
            raise WaveformError(
                f"{path}:{first_number}: header {' '.join(first_fields)!r} "
                f"does not match columns {names}")
    elif len(rows[0][1]) == 2 * count:
        width, single = 2 * count, False
    elif len(rows[0][1]) == count + 1 and not _has_time_copy(rows, count):
        width, single = count + 1, True
    else:
        raise WaveformError(
            f"{path}:{rows[0][0]}: {len(rows[0][1])} fields, expected {2 * count} "
            f"(or {count + 1} with one time column) for {count} vectors")

    # Parse every field
    data = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        for column, field in enumerate(fields):
            try:
                data[row, column] = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: non-numeric field {field!r}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveformError(f"{path}:{rows[row][0]}: NaN or infinite value")

    # Check the time columns
    time = data[:, 0]
    if len(time) < 2:
        raise WaveformError(f"{path}: only {len(time)} time point")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{rows[row][0]}: time does not increase")
    if single:
        values = {name: data[:, index + 1].copy() for index, name in enumerate(names)}
    else:
        for index in range(1, count):
            if not np.array_equal(data[:, 2 * index], time):
                raise WaveformError(f"{path}: time column of {names[index]!r} differs")
        values = {name: data[:, 2 * index + 1].copy() for index, name in enumerate(names)}
    return time.copy(), values


def _has_time_copy(rows, count):
    # Spot the default layout read with too many names, where a value column repeats time
    fields = [fields for _, fields in rows[:8]]
    return any(all(row[column] == row[0] for row in fields) for column in range(1, count + 1))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time {t.shape} and value {v.shape} must be equal 1-D arrays")
    if len(t) < 2:
        raise WaveformError("waveform has fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("waveform time does not increase")
    return t, v


def _check_window(t, t_start, t_stop):
    if t_stop <= t_start:
        raise WaveformError(f"window [{t_start:g}, {t_stop:g}] s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window [{t_start:g}, {t_stop:g}] s is outside the waveform "
            f"[{t[0]:g}, {t[-1]:g}] s")


def resample(t, v, ui, t0, samples_per_ui=DEFAULT_SAMPLES_PER_UI):
    """Interpolate a waveform onto a uniform grid of ui/samples_per_ui from t0."""
    t, v = _check_waveform(t, v)
    if ui <= 0 or samples_per_ui < 1:
        raise ValueError("ui and samples_per_ui must be positive")
    if not t[0] <= t0 <= t[-1]:
        raise WaveformError(f"t0 = {t0:g} s is outside the waveform [{t[0]:g}, {t[-1]:g}] s")

    # Keep the last point inside the waveform despite rounding
    step = ui / samples_per_ui
    count = int(math.floor((t[-1] - t0) / step * (1 + 1e-12))) + 1
    grid = t0 + step * np.arange(count)
    grid[-1] = min(grid[-1], t[-1])
    return grid, np.interp(grid, t, v)


def common_mode(t, v_p, v_n, t_start, t_stop, f_cut=450e6, step=1e-12):
    """Common mode of two pads over a window: peak to peak with its mean taken out, and rms above f_cut.

    The window should hold a whole pattern period, because the rms is taken from the
    window's own spectrum as if it repeated.
    """
    t, v_p = _check_waveform(t, v_p)
    _, v_n = _check_waveform(t, v_n)
    _check_window(t, t_start, t_stop)
    if f_cut <= 0 or step <= 0:
        raise ValueError("f_cut and step must be positive")

    # Resample the window uniformly, leaving out its end point
    count = int(round((t_stop - t_start) / step))
    if count < 16:
        raise WaveformError(f"window of {t_stop - t_start:g} s holds fewer than 16 steps of {step:g} s")
    grid = t_start + (t_stop - t_start) / count * np.arange(count)
    v_cm = 0.5 * (np.interp(grid, t, v_p) + np.interp(grid, t, v_n))
    v_cm -= v_cm.mean()

    # Sum the power of every bin above the cut
    spectrum = np.fft.rfft(v_cm) / count
    freq = np.fft.rfftfreq(count, (t_stop - t_start) / count)
    power = 2 * np.abs(spectrum) ** 2
    if count % 2 == 0:
        power[-1] /= 2
    hf = math.sqrt(float(power[freq > f_cut].sum()))
    return CommonMode(1e3 * float(v_cm.max() - v_cm.min()), 1e3 * hf)


def _crossing(opening, inside, outside):
    # Interpolate where the opening falls to 0 between two grid points
    a, b = opening[inside], opening[outside]
    return inside + (outside - inside) * a / (a - b)


def _eye_at(traces, reference, samples_per_ui):
    """Measure the eye of traces, each 2 UI long and centred on a decision at reference."""
    decisions = traces[:, reference] > 0
    ones, zeros = traces[decisions], traces[~decisions]
    if len(ones) == 0 or len(zeros) == 0:
        return None
    lowest_one = ones.min(axis=0)
    highest_zero = zeros.max(axis=0)
    vertical = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)

    # Walk out from the decision point to where the eye closes at 0 V
    last = len(margin) - 1
    left = reference
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = reference
    while right < last and margin[right + 1] > 0:
        right += 1
    left_edge = _crossing(margin, left, left - 1) if left > 0 else 0.0
    right_edge = _crossing(margin, right, right + 1) if right < last else float(last)

    width = min((right_edge - left_edge) / samples_per_ui, 1.0)
    height = float(vertical[left:right + 1].max())
    centre = 0.5 * (left_edge + right_edge)
    return width, height, centre


def eye(t, v, ui, t_start, t_stop, samples_per_ui=DEFAULT_SAMPLES_PER_UI):
    """Measure the eye of a differential waveform folded at ui over [t_start, t_stop].

    Returns EyeFigures(height_mv, width_ui, phase). phase is the centre of
    the horizontal opening at 0 V, in seconds after t_start and below ui, so
    that slice_bits can sample there.
    """
    t, v = _check_waveform(t, v)
    _check_window(t, t_start, t_stop)
    unit_intervals = int(math.floor((t_stop - t_start) / ui * (1 + 1e-9)))
    if unit_intervals < 8:
        raise WaveformError(f"window holds {unit_intervals} UI, at least 8 are needed")
    _, values = resample(t, v, ui, t_start, samples_per_ui)
    values = values[:unit_intervals * samples_per_ui + 1]

    # Try a decision point at every phase of the first UI. Each bit is
    # judged by the sign at its decision point and followed 1 UI either
    # side, because sorting samples by sign at each phase alone always
    # finds a gap around 0 V and so never reports a closed eye.
    best = None
    span = 2 * samples_per_ui + 1
    for reference in range(samples_per_ui):
        starts = np.arange(reference, len(values) - span + 1, samples_per_ui)
        if len(starts) < 4:
            continue
        traces = values[starts[:, None] + np.arange(span)]
        figures = _eye_at(traces, samples_per_ui, samples_per_ui)
        if figures is None:
            continue
        width, height, centre = figures
        key = (round(width, 9), height)
        if best is None or key > best[0]:
            best = (key, width, height, reference + centre - samples_per_ui)
    if best is None:
        raise WaveformError("waveform never crosses 0 V in the window, so there is no eye")

    _, width, height, centre = best
    phase = (centre / samples_per_ui % 1.0) * ui
    return EyeFigures(float(height * 1e3), float(width), float(phase))


def slice_bits(t, v, ui, phase, t_start, n_bits):
    """Sample at t_start + phase + k*ui for k < n_bits and slice at 0 V."""
    t, v = _check_waveform(t, v)
    if n_bits < 1:
        raise ValueError(f"n_bits must be positive, got {n_bits}")
    times = t_start + phase + ui * np.arange(n_bits)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise WaveformError(
            f"samples [{times[0]:g}, {times[-1]:g}] s are outside the waveform "
            f"[{t[0]:g}, {t[-1]:g}] s")
    return (np.interp(times, t, v) > 0).astype(np.uint8)


def compare_bits(received, sent_pattern, max_error_rate=0.25):
    """Align received bits to a periodic sent pattern and count the errors.

    The delay d is such that received bit k is compared with pattern bit
    (k - d) mod period. Returns BitComparison(errors, bits, delay) and raises
    LockError when the alignment cannot be trusted.
    """
    received = np.asarray(received).astype(int)
    pattern = np.asarray(sent_pattern).astype(int)
    period = len(pattern)
    if period < 2:
        raise ValueError("sent pattern must hold at least 2 bits")
    for name, bits in (("received", received), ("sent", pattern)):
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} bits must be a 1-D sequence of 0 and 1")
    if len(received) < 2 * period:
        raise LockError(
            f"{len(received)} received bits, at least {2 * period} (2 periods) are needed to lock")

    # Count errors at every delay
    index = (np.arange(len(received))[None, :] - np.arange(period)[:, None]) % period
    errors = np.count_nonzero(pattern[index] != received[None, :], axis=1)
    order = np.argsort(errors, kind="stable")
    delay, runner_up = int(order[0]), int(order[1])
    rate = errors[delay] / len(received)
    if rate > max_error_rate:
        raise LockError(
            f"best alignment (delay {delay}) has {errors[delay]} errors in "
            f"{len(received)} bits ({rate:.1%}), above {max_error_rate:.0%}")
    if errors[runner_up] == errors[delay]:
        raise LockError(f"delays {delay} and {runner_up} match equally well")
    return BitComparison(int(errors[delay]), len(received), delay)


def energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bitrate, delivered_negative=True):
    """Return supply energy per bit in pJ over [t_start, t_stop].

    With delivered_negative (the default) i_supply is the ngspice branch
    current of the supply source, negative while it delivers power. Pass
    False for a current that is positive when drawn from the supply.
    """
    t, current = _check_waveform(t, i_supply)
    drawn = -current if delivered_negative else current
    charge, bits = _window_integral(t, drawn, t_start, t_stop, bitrate)

    # Refuse a net charge back into the supply, which means the sign convention is wrong
    if charge <= 0:
        raise WaveformError(
            f"net charge {charge:g} C flows back into the supply, "
            f"check delivered_negative ({delivered_negative})")
    return charge * vdd / bits * 1e12


def load_energy_pj_per_bit(t, voltage, current, t_start, t_stop, bitrate):
    """Return the energy per bit in pJ that a load takes at voltage over [t_start, t_stop].

    current is positive while the load draws it, as an ngspice probe on the
    load's supply pin gives it, and voltage is that pin's own.
    """
    t, voltage = _check_waveform(t, voltage)
    _, current = _check_waveform(t, current)
    energy, bits = _window_integral(t, voltage * current, t_start, t_stop, bitrate)
    if energy <= 0:
        raise WaveformError(f"net energy {energy:g} J flows back out of the load, check the current's sign")
    return energy / bits * 1e12


def _window_integral(t, values, t_start, t_stop, bitrate):
    """Trapezoidal integral of values over the window, ends interpolated, and the whole bits in it."""
    _check_window(t, t_start, t_stop)
    bits = (t_stop - t_start) * bitrate
    whole_bits = round(bits)
    if whole_bits < 1 or abs(bits - whole_bits) > 0.01:
        raise WaveformError(f"window holds {bits:.3f} bits, not a whole number")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    samples = np.interp(times, t, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))), whole_bits


def eye_plot(t, v, ui, t_start, t_stop, path, title):
    """Write a PNG of the eye folded over 2 UI, centred on the eye, and return its figures."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    figures = eye(t, v, ui, t_start, t_stop)
    t, v = _check_waveform(t, v)
    samples_per_ui = DEFAULT_SAMPLES_PER_UI

    # Start each trace half a UI before an eye centre
    first = t_start + figures.phase - 0.5 * ui
    if first < t_start:
        first += ui
    _, values = resample(t, v, ui, first, samples_per_ui)
    span = 2 * samples_per_ui + 1
    last = int(math.floor((t_stop - first) / ui * (1 + 1e-9))) * samples_per_ui
    starts = np.arange(0, last - span + 2, samples_per_ui)
    phases = np.arange(span) / samples_per_ui
    traces = np.stack([np.column_stack((phases, values[s:s + span] * 1e3)) for s in starts])

    # Draw without antialiasing to keep the file small
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue",
                                       alpha=0.35, antialiased=False))
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(0, 2)
    limit = 1.1 * np.abs(traces[:, :, 1]).max()
    axes.set_ylim(-limit, limit)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{title}\nheight {figures.height_mv:.1f} mV, width {figures.width_ui:.3f} UI, "
                   f"{len(traces)} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return figures
