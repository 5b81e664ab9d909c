"""Waveform measurement tests"""

import struct
from pathlib import Path

import numpy as np
import pytest

from model.measure import (LockError, WaveformError, compare_bits, energy_pj_per_bit, eye,
                           eye_plot, load_energy_pj_per_bit, read_wrdata, resample, slice_bits)
from model.prbs import PRBS7_PERIOD, prbs7

CASES = Path(__file__).resolve().parent / "cases"
UI = 1 / 2.4e9


def nrz(bits, amplitude, post=0.0, rise=0.4 * UI, first_edge=0.3 * UI,
        rise_shift=0.0, fall_shift=0.0, offset=0.0):
    """Piecewise-linear NRZ with one post-cursor and linear edges centred on the bit boundaries.

    Bit k holds amplitude*s[k] + post*s[k-1] + offset (s = +1 or -1) from
    first_edge + k*UI. Rising and falling edges can be moved by their own shift.
    """
    signs = 2 * np.asarray(bits) - 1
    previous = np.concatenate(([signs[0]], signs[:-1]))
    levels = amplitude * signs + post * previous + offset
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        edge = first_edge + k * UI
        if signs[k] != signs[k - 1]:
            edge += rise_shift if signs[k] > 0 else fall_shift
        times += [edge - rise / 2, edge + rise / 2]
        values += [levels[k - 1], levels[k]]
    times.append(first_edge + (len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def low_pass(bits, amplitude, tau, samples_per_ui=64):
    """First-order low pass of an ideal NRZ stream, by exact step updates."""
    drive = np.repeat(amplitude * (2 * np.asarray(bits) - 1.0), samples_per_ui)
    decay = np.exp(-UI / samples_per_ui / tau)
    out = np.empty(len(drive))
    state = drive[0]
    for index, level in enumerate(drive):
        state = level + (state - level) * decay
        out[index] = state
    return UI / samples_per_ui * (np.arange(len(drive)) + 1), out


BITS = prbs7(3 * PRBS7_PERIOD)
WINDOW = (2 * UI, 370 * UI)


# read_wrdata

def test_read_plain_file():
    time, values = read_wrdata(CASES / "wr_plain.txt", ["v(outp)", "v(outn)"])
    assert len(time) == 73
    assert time[0] == 0.0 and time[-1] == pytest.approx(1e-9)
    assert values["v(outp)"][0] == pytest.approx(-0.1)
    assert values["v(outn)"] == pytest.approx(values["v(outp)"] / 2, abs=1e-12)
    assert values["v(outp)"].max() == pytest.approx(0.1)


def test_read_named_file_matches_plain():
    plain_time, plain = read_wrdata(CASES / "wr_plain.txt", ["v(outp)", "v(outn)"])
    time, values = read_wrdata(CASES / "wr_named.txt", ["V(outp)", "v(outn)"])
    assert np.array_equal(time, plain_time)
    assert np.array_equal(values["V(outp)"], plain["v(outp)"])
    assert np.array_equal(values["v(outn)"], plain["v(outn)"])


def test_read_single_scale_file():
    time, values = read_wrdata(CASES / "wr_single.txt", ["v(outp)", "v(outn)"])
    assert len(time) == 73
    assert values["v(outn)"] == pytest.approx(values["v(outp)"] / 2, abs=1e-12)


def test_header_names_in_wrong_order_raise():
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(CASES / "wr_named.txt", ["v(outn)", "v(outp)"])


def test_wrong_vector_count_raises():
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(CASES / "wr_plain.txt", ["v(outp)", "v(outn)", "v(extra)"])


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError, match="not found"):
        read_wrdata(CASES / "wr_does_not_exist.txt", ["v(outp)"])


@pytest.mark.parametrize("name, message", [
    ("wr_empty.txt", "empty"),
    ("wr_blank.txt", "empty"),
    ("wr_header_only.txt", "no data"),
    ("wr_nonnumeric.txt", "non-numeric"),
    ("wr_truncated.txt", "3 fields"),
    ("wr_nan.txt", "NaN"),
    ("wr_time_backwards.txt", "does not increase"),
    ("wr_time_skewed.txt", "differs"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, ["v(outp)", "v(outn)"])


# resample

def test_resample_ramp():
    t = np.array([0.0, 0.3e-9, 1.0e-9, 2.0e-9])
    v = 3.0 * t / 1e-9
    grid, values = resample(t, v, 0.5e-9, 0.25e-9, 4)
    assert grid[0] == 0.25e-9
    assert np.allclose(np.diff(grid), 0.125e-9)
    assert grid[-1] == pytest.approx(2.0e-9)
    assert np.allclose(values, 3.0 * grid / 1e-9)


def test_resample_outside_raises():
    t = np.array([0.0, 1e-9])
    with pytest.raises(WaveformError):
        resample(t, t, 0.5e-9, 2e-9, 4)


# eye

def test_eye_with_isi():
    # Levels +-(100 +- 30) mV, so the inner opening is 140 mV. Edges after a
    # repeated bit cross 0.4 UI * 30 / 200 = 0.06 UI late, so the width is
    # 0.94 UI and the centre sits at (0.36 + 1.30) / 2 = 0.83 UI.
    t, v = nrz(BITS, 0.1, post=0.03)
    figures = eye(t, v, UI, *WINDOW)
    print(figures)
    assert figures.height_mv == pytest.approx(140.0, rel=0.02)
    assert figures.width_ui == pytest.approx(0.94, rel=0.02)
    assert figures.phase / UI == pytest.approx(0.83, abs=0.02)


def test_eye_with_duty_cycle_distortion():
    # Rising edges 0.1 UI late and falling edges 0.1 UI early leave 0.8 UI
    t, v = nrz(BITS, 0.1, rise_shift=0.1 * UI, fall_shift=-0.1 * UI)
    figures = eye(t, v, UI, *WINDOW)
    print(figures)
    assert figures.height_mv == pytest.approx(200.0, rel=0.02)
    assert figures.width_ui == pytest.approx(0.8, rel=0.02)
    assert figures.phase / UI == pytest.approx(0.8, abs=0.02)


def test_eye_with_swapped_edge_shifts():
    t, v = nrz(BITS, 0.1, rise_shift=-0.1 * UI, fall_shift=0.1 * UI)
    figures = eye(t, v, UI, *WINDOW)
    assert figures.width_ui == pytest.approx(0.8, rel=0.02)
    assert figures.phase / UI == pytest.approx(0.8, abs=0.02)


def test_eye_polarity_swap():
    t, v = nrz(BITS, 0.1, post=0.03)
    direct = eye(t, v, UI, *WINDOW)
    swapped = eye(t, -v, UI, *WINDOW)
    assert swapped.height_mv == pytest.approx(direct.height_mv, rel=1e-9)
    assert swapped.width_ui == pytest.approx(direct.width_ui, rel=1e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_closed_eye_stays_closed(polarity):
    # A time constant of 2 UI leaves an isolated bit short of 0 V
    t, v = low_pass(BITS, 0.1, 2 * UI)
    figures = eye(t, polarity * v, UI, 10 * UI, 370 * UI)
    print(figures)
    assert figures.height_mv < 10.0
    assert figures.width_ui < 0.1


@pytest.mark.parametrize("polarity", [1, -1])
def test_open_low_pass_eye(polarity):
    # With a time constant of 0.5 UI an isolated bit ends at 100 mV * (1 - 2 exp(-2))
    t, v = low_pass(BITS, 0.1, 0.5 * UI)
    figures = eye(t, polarity * v, UI, 10 * UI, 370 * UI)
    expected = 2 * 100.0 * (1 - 2 * np.exp(-2.0))
    print(figures, expected)
    assert figures.height_mv == pytest.approx(expected, rel=0.02)
    assert 0.8 < figures.width_ui < 1.0


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_eye_with_offset(offset):
    # 40 mV of offset on a 100 mV eye with 0.5 UI edges moves the crossings
    # of rising and falling edges 0.1 UI apart each way, and keeps the height
    t, v = nrz(BITS, 0.1, rise=0.5 * UI, offset=offset)
    figures = eye(t, v, UI, *WINDOW)
    print(figures)
    assert figures.height_mv == pytest.approx(200.0, rel=0.02)
    assert figures.width_ui == pytest.approx(0.8, rel=0.02)


def test_eye_offset_past_the_levels_raises():
    t, v = nrz(BITS, 0.1, offset=0.12)
    with pytest.raises(WaveformError, match="0 V"):
        eye(t, v, UI, *WINDOW)


def dipped_waveform(bits, depths):
    # Pull two repeated ones toward 0 V by unequal depths, one early and one late
    t, v = nrz(bits, 0.1, rise=0.2 * UI)
    dense = np.linspace(0.0, t[-1], 256 * len(bits) + 1)
    values = np.interp(dense, t, v)
    ones = [k for k in range(20, 360) if bits[k - 1] and bits[k] and bits[k + 1]]
    for bit, depth in zip((ones[0], ones[-1]), depths):
        centre = 0.3 * UI + (bit + 0.5) * UI
        values -= depth * np.interp(dense, centre + np.array([-0.5, -0.45, 0.45, 0.5]) * UI,
                                    [0.0, 1.0, 1.0, 0.0])
    return dense, values


@pytest.mark.parametrize("depths", [(0.05, 0.03), (0.03, 0.05)])
def test_eye_takes_worst_ui(depths):
    t, v = dipped_waveform(BITS, depths)
    figures = eye(t, v, UI, *WINDOW)
    print(depths, figures)
    assert figures.height_mv == pytest.approx(150.0, rel=0.01)


def test_eye_window_checks():
    t, v = nrz(BITS, 0.1)
    with pytest.raises(WaveformError, match="outside"):
        eye(t, v, UI, 0.0, 500 * UI)
    with pytest.raises(WaveformError, match="UI"):
        eye(t, v, UI, 10 * UI, 14 * UI)


# slice_bits and compare_bits

def test_slice_at_eye_centre():
    t, v = nrz(BITS, 0.1, post=0.03)
    figures = eye(t, v, UI, *WINDOW)
    received = slice_bits(t, v, UI, figures.phase, 0.0, 370)
    assert received.tolist() == BITS[:370]
    inverted = slice_bits(t, -v, UI, figures.phase, 0.0, 370)
    assert (1 - inverted).tolist() == BITS[:370]


def test_slice_past_the_end_raises():
    t, v = nrz(BITS, 0.1)
    with pytest.raises(WaveformError):
        slice_bits(t, v, UI, 0.5 * UI, 0.0, 500)


def delayed(delay, count, errors_at=()):
    pattern = np.array(prbs7(PRBS7_PERIOD))
    received = pattern[(np.arange(count) - delay) % PRBS7_PERIOD]
    received[list(errors_at)] ^= 1
    return received, pattern


@pytest.mark.parametrize("delay, errors_at", [
    (0, ()),
    (37, (5,)),
    (126, (0, 100, 253)),
    (64, tuple(range(3, 300, 11))),
])
def test_planted_errors(delay, errors_at):
    received, pattern = delayed(delay, 300, errors_at)
    result = compare_bits(received, pattern)
    print(result)
    assert result.errors == len(errors_at)
    assert result.bits == 300
    assert result.delay == delay


def test_errors_early_or_late_count_the_same():
    early, pattern = delayed(50, 400, (1, 2, 3))
    late, _ = delayed(50, 400, (396, 397, 398))
    assert compare_bits(early, pattern) == compare_bits(late, pattern)


def test_too_few_bits_raises():
    received, pattern = delayed(10, 2 * PRBS7_PERIOD - 1)
    with pytest.raises(LockError, match="at least 254"):
        compare_bits(received, pattern)
    assert compare_bits(*delayed(10, 2 * PRBS7_PERIOD)).delay == 10


def test_too_many_errors_raises():
    received, pattern = delayed(10, 400, range(0, 400, 3))
    with pytest.raises(LockError, match="errors"):
        compare_bits(received, pattern)


def test_inverted_or_stuck_stream_raises():
    received, pattern = delayed(20, 400)
    with pytest.raises(LockError):
        compare_bits(1 - received, pattern)
    with pytest.raises(LockError):
        compare_bits(np.zeros(400, dtype=int), pattern)
    with pytest.raises(LockError):
        compare_bits(np.ones(400, dtype=int), pattern)


# energy_pj_per_bit

def test_energy_from_ngspice_supply():
    # 1.2 V into 600 ohm is 2 mA, so 2.4 mW at 2.4 Gb/s is 1 pJ per bit
    time, values = read_wrdata(CASES / "wr_supply.txt", ["i(vdd)"])
    current = values["i(vdd)"]
    assert current[0] == pytest.approx(-2e-3)
    energy = energy_pj_per_bit(time, current, 1.2, 0.0, PRBS7_PERIOD * UI, 2.4e9)
    assert energy == pytest.approx(1.0, rel=1e-9)
    drawn = energy_pj_per_bit(time, -current, 1.2, 0.0, PRBS7_PERIOD * UI, 2.4e9,
                              delivered_negative=False)
    assert drawn == pytest.approx(1.0, rel=1e-9)


def test_energy_wrong_sign_raises():
    time, values = read_wrdata(CASES / "wr_supply.txt", ["i(vdd)"])
    with pytest.raises(WaveformError, match="delivered_negative"):
        energy_pj_per_bit(time, values["i(vdd)"], 1.2, 0.0, PRBS7_PERIOD * UI, 2.4e9,
                          delivered_negative=False)


@pytest.mark.parametrize("slope", [2e4, -2e4])
def test_energy_on_ramp(slope):
    # Drawn current 3 mA + slope*t between uneven samples, window between samples
    time = np.sort(np.concatenate(([0.0, 100e-9], np.linspace(0.37e-9, 99.1e-9, 41))))
    current = -(3e-3 + slope * time)
    start, stop = 1.1e-9, 1.1e-9 + 200 * UI
    charge = 3e-3 * (stop - start) + slope * (stop ** 2 - start ** 2) / 2
    expected = charge * 1.2 / 200 * 1e12
    energy = energy_pj_per_bit(time, current, 1.2, start, stop, 2.4e9)
    assert energy == pytest.approx(expected, rel=1e-9)


def test_energy_window_checks():
    time = np.array([0.0, 100e-9])
    current = np.array([-1e-3, -1e-3])
    with pytest.raises(WaveformError, match="whole number"):
        energy_pj_per_bit(time, current, 1.2, 0.0, 10.5 * UI, 2.4e9)
    with pytest.raises(WaveformError, match="outside"):
        energy_pj_per_bit(time, current, 1.2, 0.0, 300 * UI, 2.4e9)


# load_energy_pj_per_bit

def test_load_energy_on_falling_voltage():
    # 4 mA at a voltage falling from 0.3 to 0.1 V over 120 bits: 0.2 V on average, 1/3 pJ per bit
    time = np.linspace(0.0, 60e-9, 61)
    start, stop = 2.5e-9, 2.5e-9 + 120 * UI
    voltage = 0.3 - 0.2 * (time - start) / (stop - start)
    current = np.full_like(time, 4e-3)
    energy = load_energy_pj_per_bit(time, voltage, current, start, stop, 2.4e9)
    assert energy == pytest.approx(1 / 3, rel=1e-9)


def test_load_energy_follows_the_current_where_it_flows():
    # The same 8 mA for half the window, early while the voltage is high, then late while it is low
    time = np.linspace(0.0, 50e-9, 5001)
    start, stop = 0.0, 120 * UI
    voltage = np.where(time < 25e-9, 0.3, 0.1)
    early = np.where(time < 25e-9, 8e-3, 0.0)
    late = np.where(time < 25e-9, 0.0, 8e-3)
    high = load_energy_pj_per_bit(time, voltage, early, start, stop, 2.4e9)
    low = load_energy_pj_per_bit(time, voltage, late, start, stop, 2.4e9)
    assert high == pytest.approx(0.5, rel=2e-3)
    assert low == pytest.approx(1 / 6, rel=6e-3)


def test_load_energy_reversed_current_fails():
    time = np.linspace(0.0, 60e-9, 61)
    with pytest.raises(WaveformError, match="sign"):
        load_energy_pj_per_bit(time, np.full_like(time, 0.2), np.full_like(time, -4e-3), 0.0, 120 * UI, 2.4e9)


def test_load_energy_unequal_lengths_fail():
    time = np.linspace(0.0, 60e-9, 61)
    with pytest.raises(WaveformError):
        load_energy_pj_per_bit(time, np.full(60, 0.2), np.full_like(time, 4e-3), 0.0, 120 * UI, 2.4e9)


# eye_plot

def test_eye_plot(tmp_path):
    t, v = nrz(BITS, 0.1, post=0.03)
    path = tmp_path / "eye.png"
    figures = eye_plot(t, v, UI, *WINDOW, path, "NRZ with one post-cursor")
    data = path.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    print(figures, width, height, len(data))
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == (600, 400)
    assert len(data) < 100_000
    assert figures == eye(t, v, UI, *WINDOW)
