"""Pulse response and statistical eye"""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model import channel, measure

UI = channel.UI
STEP = 1e-12
POINTS = 1 << 17
PULSE_START = 200e-12
TERMINATION = 100.0
BER = 1e-12

# Cursors convolved exactly; the rest join the noise as one Gaussian
EXACT_CURSORS = 24
VOLTAGE_BINS = 2048
PHASES_PER_UI = 128
PHASE_SPAN_UI = 1.0
ROUNDING_FLOOR = 1e-14


class ModelError(ValueError):
    """A model input that cannot give an eye."""


@dataclass(frozen=True)
class Driver:
    """Differential EMF taps in V per symbol, source resistance a side, EMF edge 0 to 100 %."""

    main: float
    post: float
    source_ohm: float
    edge: float


@dataclass(frozen=True)
class Impairments:
    """Random jitter and noise in rms, deterministic jitter as edge offsets with their odds.

    Without dj_weights every offset is equally likely.
    """

    rj: float = 0.0
    noise: float = 0.0
    dj: tuple = (0.0,)
    dj_weights: tuple = ()


CONTOURS = (1e-3, 1e-6, 1e-9, 1e-12)


@dataclass
class StatisticalEye:
    """Figures at the target error rate, the bathtub, and the inner level of a one at each contour."""

    height_mv: float
    width_ui: float
    phase: np.ndarray
    ber: np.ndarray
    contours: dict


def driver_taps(transition, repeated, source_ohm):
    """Main and post taps of the differential EMF from the DC levels at a 100 ohm termination.

    A one after a zero drives the EMF to main - post and a repeated one to
    main + post, with symbols of +1 and -1.
    """
    scale = (TERMINATION + 2 * source_ohm) / TERMINATION
    emf_transition = transition * scale
    emf_repeated = repeated * scale
    return 0.5 * (emf_transition + emf_repeated), 0.5 * (emf_repeated - emf_transition)


class Link:
    """Pads and channel from the driver's EMF to the receiver, on the FFT grid."""

    def __init__(self, parts, tx_pad_f, rx_pad_f=channel.RX_PAD_F):
        self.frequency = np.fft.rfftfreq(POINTS, STEP)
        self.network = channel.with_pads(parts, self.frequency, tx_pad_f, rx_pad_f)

    def pulse_response(self, driver, ui=UI):
        """Receiver voltage for one +1 symbol of ui, de-emphasis included, on the 1 ps grid."""
        t = np.arange(POINTS) * STEP
        edge = lambda start: raised_cosine(t - start, driver.edge)
        pulse = edge(PULSE_START) - edge(PULSE_START + ui)

        # Add the post tap one UI later
        delay = np.exp(-2j * np.pi * self.frequency * ui)
        spectrum = np.fft.rfft(pulse) * channel.source_transfer(self.network, driver.source_ohm)
        return t, np.fft.irfft(spectrum * (driver.main + driver.post * delay), n=POINTS)


def raised_cosine(t, duration):
    """Unit step with a raised-cosine edge of the given 0 to 100 % duration from t = 0."""
    if duration <= 0:
        return (np.asarray(t) >= 0).astype(float)
    phase = np.clip(np.asarray(t) / duration, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * phase))


def _check_pulse(t, pulse, ui=UI):
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if not ui > 0:
        raise ModelError(f"unit interval {ui!r} s is not positive")
    if t.ndim != 1 or t.shape != pulse.shape or len(t) < 2 * round(ui / STEP):
        raise ModelError("pulse response must be two equal 1-D arrays of at least 2 UI")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))):
        raise ModelError("pulse response holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ModelError("pulse response time does not increase")
    if pulse.max() <= 0:
        raise ModelError("pulse response never rises above 0 V")
    return t, pulse


def pulse_centre(t, pulse):
    """Middle of the span around the peak where the pulse stays above half its peak."""
    t, pulse = _check_pulse(t, pulse)
    top = int(np.argmax(pulse))
    above = pulse >= 0.5 * pulse[top]
    left = top
    while left > 0 and above[left - 1]:
        left -= 1
    right = top
    while right < len(t) - 1 and above[right + 1]:
        right += 1
    return 0.5 * (t[left] + t[right])


def cursors(t, pulse, offsets, ui=UI):
    """Cursor k at offset o: pulse(centre + o + k UI), as offsets x cursors, and the cursor numbers."""
    t, pulse = _check_pulse(t, pulse, ui)
    peak = pulse_centre(t, pulse)
    first = -int(np.floor((peak - t[0]) / ui))
    last = int(np.floor((t[-1] - peak) / ui)) - 1
    numbers = np.arange(first, last + 1)
    times = peak + offsets[:, None] + numbers[None, :] * ui
    return np.interp(times, t, pulse, left=0.0, right=0.0), numbers


def _shift_spectrum(bins, omega):
    """Spectrum of a unit mass moved by a fractional number of bins, split between two bins.

    The linear split keeps every mass non-negative, where a pure phase ramp
    would ring around each atom of the ISI distribution.
    """
    whole = np.floor(bins)
    fraction = (bins - whole)[:, None]
    ramp = np.exp(-1j * omega[None, :] * whole[:, None])
    return ramp * ((1 - fraction) + fraction * np.exp(-1j * omega)[None, :])


def level_cdf(samples, numbers, noise):
    """CDF of the received level of a one at each offset, on a common voltage grid.

    The level is the main cursor plus the ISI of every other cursor, each
    +/- its value with equal odds, plus Gaussian noise. The largest cursors
    are convolved exactly and the rest join the noise as one Gaussian.
    """
    main = samples[:, numbers == 0][:, 0]
    others = samples[:, numbers != 0]
    order = np.argsort(-np.abs(others).max(axis=0), kind="stable")
    exact = others[:, order[:EXACT_CURSORS]]
    rest = others[:, order[EXACT_CURSORS:]]
    sigma = np.sqrt(noise ** 2 + (rest ** 2).sum(axis=1))

    # Size the grid to hold every level and 9 sigma beyond
    reach = np.max(np.abs(main) + np.abs(exact).sum(axis=1) + 9 * sigma) * 1.02 + 1e-9
    grid = np.linspace(-reach, reach, VOLTAGE_BINS)
    step = grid[1] - grid[0]

    # Convolve the main cursor, the exact cursors and the Gaussian part as spectra
    omega = 2 * np.pi * np.fft.rfftfreq(VOLTAGE_BINS)
    spectrum = _shift_spectrum((main + reach) / step, omega)
    for column in range(exact.shape[1]):
        bins = exact[:, column] / step
        spectrum *= 0.5 * (_shift_spectrum(bins, omega) + _shift_spectrum(-bins, omega))
    spectrum *= np.exp(-0.5 * (sigma[:, None] / step * omega[None, :]) ** 2)
    pdf = np.fft.irfft(spectrum, n=VOLTAGE_BINS, axis=1)

    # Drop the FFT's rounding floor, about 1e-15 a bin, which would otherwise
    # add up to near 1e-12 over the grid and pull the contour inwards.
    pdf[pdf < ROUNDING_FLOOR] = 0.0
    return grid, np.cumsum(pdf, axis=1)


def jitter_weights(impairments, step):
    """Weights of sampling offsets on the phase grid, DJ offsets each spread by RJ."""
    dj = np.asarray(impairments.dj, dtype=float)
    if dj.ndim != 1 or len(dj) == 0 or not np.all(np.isfinite(dj)):
        raise ModelError("deterministic jitter must be a list of finite edge offsets")
    if impairments.rj < 0 or impairments.noise < 0:
        raise ModelError("random jitter and noise must not be negative")
    odds = np.asarray(impairments.dj_weights, dtype=float)
    if odds.size == 0:
        odds = np.ones(len(dj))
    if odds.shape != dj.shape or not np.all(np.isfinite(odds)) or np.any(odds < 0) or odds.sum() <= 0:
        raise ModelError("deterministic jitter weights must be one non-negative value an offset")
    reach = np.abs(dj).max() + 9 * impairments.rj
    taps = np.arange(-int(np.ceil(reach / step)), int(np.ceil(reach / step)) + 1)
    weights = np.zeros(len(taps))
    for offset, odd in zip(dj, odds):
        # A transmitter edge late by d is seen as a sample early by d
        centre = (taps * step + offset)
        if impairments.rj > 0:
            weights += odd * (ndtr((centre + step / 2) / impairments.rj) - ndtr((centre - step / 2) / impairments.rj))
        else:
            weights += odd * np.isclose(taps, -np.round(offset / step)).astype(float)
    return taps, weights / odds.sum()


def statistical_eye(t, pulse, impairments, ber=BER, ui=UI):
    """Eye height and width at ber, with the bathtub and the height against sampling offset."""
    step = ui / PHASES_PER_UI
    taps, weights = jitter_weights(impairments, step)
    span = int(round(PHASE_SPAN_UI * PHASES_PER_UI))
    offsets = np.arange(-span + taps[0], span + taps[-1] + 1) * step
    samples, numbers = cursors(t, pulse, offsets, ui)
    grid, cdf = level_cdf(samples, numbers, impairments.noise)

    # Mix the rows over the jitter offsets
    count = 2 * span + 1
    mixed = np.zeros((count, len(grid)))
    for tap, weight in zip(taps, weights):
        if weight > 0:
            start = tap - taps[0]
            mixed += weight * cdf[start:start + count]
    phase = np.arange(-span, span + 1) * step / ui

    # A one is lost below 0 V; the zero's side mirrors it
    zero = np.searchsorted(grid, 0.0)
    below = (grid[zero] - 0.0) / (grid[zero] - grid[zero - 1])
    error = mixed[:, zero] * (1 - below) + mixed[:, zero - 1] * below
    contours = {rate: np.array([_quantile(grid, row, rate) for row in mixed]) for rate in set(CONTOURS) | {ber}}
    height = 2 * np.maximum(contours[ber], 0.0)
    width = _opening(phase, error, ber)
    return StatisticalEye(float(height.max() * 1e3), width, phase, error, contours)


def _quantile(grid, cdf, probability):
    index = int(np.searchsorted(cdf, probability))
    if index == 0:
        return grid[0]
    if index >= len(grid):
        return grid[-1]
    low, high = cdf[index - 1], cdf[index]
    return grid[index - 1] + (grid[index] - grid[index - 1]) * (probability - low) / (high - low)


def _opening(phase, error, ber):
    """Span of offsets around the best one where the error rate stays at or below ber."""
    best = int(np.argmin(error))
    if error[best] > ber:
        return 0.0
    log_error = np.log10(np.maximum(error, 1e-300))
    target = np.log10(ber)
    left = best
    while left > 0 and error[left - 1] <= ber:
        left -= 1
    right = best
    while right < len(error) - 1 and error[right + 1] <= ber:
        right += 1
    if left == 0 or right == len(error) - 1:
        raise ModelError("the eye is open over the whole phase span, widen PHASE_SPAN_UI")

    def edge(inside, outside):
        a, b = log_error[inside], log_error[outside]
        return phase[inside] + (phase[outside] - phase[inside]) * (target - a) / (b - a)

    return float(edge(right, right + 1) - edge(left, left - 1))


def step_response(t, pulse, ui=UI):
    """Response to a symbol step, the pulse summed with its copies every UI after it."""
    t, pulse = _check_pulse(t, pulse, ui)
    out = np.zeros_like(pulse)
    for copy in range(int(np.floor((t[-1] - t[0]) / ui)) + 1):
        out += np.interp(t - copy * ui, t, pulse, left=0.0)
    return out


def waveform(t, pulse, bits, edge_offsets=None, step=STEP, ui=UI):
    """Receiver voltage for a bit sequence, bit n sent n UI after bit 0.

    With edge_offsets, the edge that starts bit n is moved by edge_offsets[n]
    (late positive), and the waveform is built from steps, so that a bit's two
    edges can move apart. The symbols before bit 0 count as 0.
    """
    t, pulse = _check_pulse(t, pulse, ui)
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    if symbols.ndim != 1 or not np.all(np.abs(symbols) == 1):
        raise ModelError("bits must be a 1-D sequence of 0 and 1")
    out_t = np.arange(t[0], t[0] + len(symbols) * ui + (t[-1] - t[0]) / 4, step)
    out = np.zeros_like(out_t)
    if edge_offsets is None:
        for index, symbol in enumerate(symbols):
            out += symbol * np.interp(out_t - index * ui, t, pulse, left=0.0, right=0.0)
        return out_t, out

    # Sum one step a transition, each at its own edge time
    edge_offsets = np.asarray(edge_offsets, dtype=float)
    if edge_offsets.shape != symbols.shape or not np.all(np.isfinite(edge_offsets)):
        raise ModelError("edge offsets must be one finite value a bit")
    response = step_response(t, pulse, ui)
    changes = np.diff(np.concatenate(([0.0], symbols)))
    for index in np.nonzero(changes)[0]:
        start = index * ui + edge_offsets[index]
        out += changes[index] * np.interp(out_t - start, t, response, left=0.0, right=response[-1])
    return out_t, out


def deterministic_eye(t, pulse, bits, first, span_ui, phase=None, edge_offsets=None, ui=UI):
    """Eye of the waveform for bits over span_ui UI, without noise or random jitter.

    The window starts phase (by default half a UI) before the main cursor of
    bit first, as a transistor window whose bit first is sliced phase after
    its start.
    """
    t, pulse = _check_pulse(t, pulse, ui)
    phase = 0.5 * ui if phase is None else phase
    if first < 1 or first + span_ui > len(bits):
        raise ModelError(f"bits {first} to {first + span_ui} are not all in the {len(bits)} bits given")
    if not 0 <= phase < ui:
        raise ModelError(f"phase {phase:g} s is not within one UI")
    out_t, out = waveform(t, pulse, bits, edge_offsets, ui=ui)
    peak = pulse_centre(t, pulse) - t[0]
    start = out_t[0] + peak + first * ui - phase
    return measure.eye(out_t, out, ui, start, start + span_ui * ui)


def plot_statistical_eye(result, path, title):
    """Write the eye's contours at each error rate as a PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for rate in CONTOURS:
        level = np.where(result.contours[rate] > 0, result.contours[rate], np.nan) * 1e3
        line, = axes.plot(result.phase, level, linewidth=1, label=f"{rate:.0e}")
        axes.plot(result.phase, -level, linewidth=1, color=line.get_color())
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("sampling offset from the pulse centre (UI)")
    axes.set_ylabel("inner eye level (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="error rate", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_bathtub(result, path, title, ber=BER):
    """Write the bathtub, error rate against sampling offset, as a PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogy(result.phase, np.maximum(result.ber, 1e-30), linewidth=1)
    axes.axhline(ber, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling offset from the pulse centre (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"{title}\nopening {result.width_ui:.3f} UI at {ber:.0e}", fontsize=9)
    axes.grid(True, linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
