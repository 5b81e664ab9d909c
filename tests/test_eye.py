"""Statistical eye tests"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent

# Put the root ahead of bench/, whose model.py would shadow the package
sys.path.insert(0, str(ROOT))

from model import channel, eye, prbs  # noqa: E402

UI = eye.UI
STEP = 1e-12
PEAK = 20 * UI


def time_grid(span_ui=60):
    return np.arange(0, span_ui * UI, STEP)


def bump(t, centre, height):
    """Smooth cursor of the given height at centre, zero from one UI either side."""
    inside = np.abs(t - centre) < UI
    return np.where(inside, height * np.cos(np.pi * (t - centre) / (2 * UI)) ** 2, 0.0)


def flat_top(t, centre, height, edge=1e-12):
    """Pulse of one UI with near-vertical edges, so only jitter closes it."""
    distance = np.abs(t - centre) - UI / 2
    return height * np.clip(0.5 - distance / edge, 0.0, 1.0)


# Cursors with known answers

def test_lone_cursor_gives_its_own_amplitude():
    t = time_grid()
    result = eye.statistical_eye(t, bump(t, PEAK, 0.05), eye.Impairments())
    assert result.height_mv == pytest.approx(100.0, rel=3e-3)
    assert result.width_ui == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("post", [0.012, -0.012])
def test_post_cursor_closes_the_eye_by_its_size(post):
    t = time_grid()
    pulse = bump(t, PEAK, 0.05) + bump(t, PEAK + UI, post)
    result = eye.statistical_eye(t, pulse, eye.Impairments())
    assert result.height_mv == pytest.approx(2e3 * (0.05 - abs(post)), rel=1e-2)


def test_pre_cursor_closes_the_eye_by_its_size():
    t = time_grid()
    pulse = bump(t, PEAK, 0.05) + bump(t, PEAK - UI, -0.008)
    result = eye.statistical_eye(t, pulse, eye.Impairments())
    assert result.height_mv == pytest.approx(84.0, rel=1e-2)


def test_gaussian_noise_closes_the_eye_by_q_sigma():
    # Noise acts on every bit, so 1e-12 sits at Q = 7.03
    t = time_grid()
    result = eye.statistical_eye(t, bump(t, PEAK, 0.05), eye.Impairments(noise=1e-3))
    q = norm.isf(1e-12)
    assert q == pytest.approx(7.03, abs=0.01)
    assert result.height_mv == pytest.approx(2 * (50.0 - q * 1.0), rel=3e-3)


def test_gaussian_jitter_gives_the_known_bathtub():
    # Only a bit whose neighbour differs is lost at an edge, half of them, so
    # 1e-12 sits at Q(x) = 2e-12 (x = 6.94) on each side.
    t = time_grid()
    sigma = 10e-12
    result = eye.statistical_eye(t, flat_top(t, PEAK, 0.05), eye.Impairments(rj=sigma))
    q = norm.isf(2e-12)
    expected = (UI - 2 * q * sigma) / UI
    assert result.width_ui == pytest.approx(expected, abs=0.004)
    assert result.height_mv == pytest.approx(100.0, rel=3e-3)


def test_deterministic_jitter_narrows_the_bathtub_by_its_span():
    t = time_grid()
    sigma = 5e-12
    spread = 20e-12
    pulse = flat_top(t, PEAK, 0.05)
    plain = eye.statistical_eye(t, pulse, eye.Impairments(rj=sigma))
    split = eye.statistical_eye(t, pulse, eye.Impairments(rj=sigma, dj=(-spread / 2, spread / 2)))
    # Each offset carries half the edges, so 1e-12 sits at Q(x) = 4e-12
    narrowed = 2 * sigma * (norm.isf(2e-12) - norm.isf(4e-12)) / UI
    assert plain.width_ui - split.width_ui == pytest.approx(spread / UI - narrowed, abs=0.005)


@pytest.mark.parametrize("odds", [(99.0, 1.0), (1.0, 99.0)])
def test_weighted_jitter_narrows_by_the_lighter_share(odds):
    t = time_grid()
    sigma = 10e-12
    spread = 20e-12
    pulse = flat_top(t, PEAK, 0.05)
    plain = eye.statistical_eye(t, pulse, eye.Impairments(rj=sigma))
    split = eye.statistical_eye(t, pulse, eye.Impairments(rj=sigma, dj=(-spread / 2, spread / 2), dj_weights=odds))

    # The lighter offset's edge sits at Q(x) = 1e-12 over its share
    light = min(odds) / sum(odds)
    narrowed = sigma * (norm.isf(1e-12) - norm.isf(1e-12 / light)) / UI
    assert plain.width_ui - split.width_ui == pytest.approx(spread / UI - narrowed, abs=0.004)


def test_zero_weight_drops_an_offset():
    t = time_grid()
    pulse = flat_top(t, PEAK, 0.05)
    single = eye.statistical_eye(t, pulse, eye.Impairments(rj=5e-12, dj=(10e-12,)))
    weighted = eye.statistical_eye(t, pulse, eye.Impairments(rj=5e-12, dj=(10e-12, -30e-12), dj_weights=(2.0, 0.0)))
    assert weighted.width_ui == pytest.approx(single.width_ui, abs=1e-6)
    assert np.allclose(weighted.ber, single.ber, atol=1e-15)


@pytest.mark.parametrize("odds", [(1.0,), (1.0, -1.0), (0.0, 0.0), (1.0, float("nan"))])
def test_bad_jitter_weights_fail(odds):
    t = time_grid()
    with pytest.raises(eye.ModelError):
        eye.statistical_eye(t, bump(t, PEAK, 0.05), eye.Impairments(dj=(0.0, 10e-12), dj_weights=odds))


def test_bathtub_falls_towards_the_eye_centre():
    t = time_grid()
    result = eye.statistical_eye(t, flat_top(t, PEAK, 0.05), eye.Impairments(rj=10e-12))
    inside = np.nonzero(result.ber <= 1e-12)[0]
    left, right = inside[0], inside[-1]
    assert 0.5 * (result.phase[left] + result.phase[right]) == pytest.approx(0.0, abs=0.01)
    assert np.all(np.diff(result.ber[:left + 1]) <= 0)
    assert np.all(np.diff(result.ber[right:]) >= 0)
    assert result.ber[0] > 0.1 and result.ber[-1] > 0.1


# Deterministic eye over PRBS7

@pytest.mark.parametrize("post", [0.01, -0.01])
def test_prbs7_eye_matches_the_cursor_sum(post):
    t = time_grid()
    pulse = bump(t, PEAK, 0.05) + bump(t, PEAK + UI, post)
    bits = prbs.prbs7(3 * 127)
    result = eye.deterministic_eye(t, pulse, bits, 30, 254, 0.5 * UI)
    assert result.height_mv == pytest.approx(2e3 * (0.05 - abs(post)), rel=0.01)


def test_prbs7_eye_refuses_bits_outside_the_sequence():
    t = time_grid()
    with pytest.raises(eye.ModelError):
        eye.deterministic_eye(t, bump(t, PEAK, 0.05), prbs.prbs7(100), 30, 127)


# Driver taps and source

def test_driver_taps_from_the_two_levels():
    main, post = eye.driver_taps(0.2, 0.1, 50.0)
    assert main == pytest.approx(0.3)
    assert post == pytest.approx(-0.1)
    main, post = eye.driver_taps(0.2, 0.2, 25.0)
    assert main == pytest.approx(0.3)
    assert post == 0.0


def test_source_resistance_divides_into_a_matched_line():
    f = np.array([1e6, 1e9])
    line = (channel.Line("test", length_m=0.1, delay_s=300e-12, ladder_delay_s=100e-12, cells=25,
                         r_dc_ohm=0.0, r_skin_ohm=0.0, tan_delta=0.0),)
    network = channel.with_pads(line, f, 0.0, 0.0)
    assert np.abs(channel.source_transfer(network, 50.0)) == pytest.approx([0.5, 0.5], rel=1e-6)
    assert np.abs(channel.source_transfer(network, 25.0)) == pytest.approx([2 / 3, 2 / 3], rel=1e-6)
    assert np.abs(channel.source_transfer(network, 100.0)) == pytest.approx([1 / 3, 1 / 3], rel=1e-6)


def test_pulse_response_settles_at_the_divided_level():
    link = eye.Link(channel.SHORT_CHANNEL, 0.0, 0.0)
    driver = eye.Driver(0.4, 0.0, 50.0, 50e-12)
    t, pulse = link.pulse_response(driver)
    area = pulse.sum() * eye.STEP
    dc_gain = 100 / (100 + 2 * 50 + 2 * channel.SHORT_CHANNEL[0].r_dc_ohm)
    assert area == pytest.approx(0.4 * UI * dc_gain, rel=0.01)


def test_post_tap_follows_one_ui_later():
    link = eye.Link(channel.SHORT_CHANNEL, 200e-15)
    t, plain = link.pulse_response(eye.Driver(0.3, 0.0, 50.0, 100e-12))
    _, tapped = link.pulse_response(eye.Driver(0.3, -0.1, 50.0, 100e-12))
    shifted = np.interp(t - UI, t, plain, left=0.0)
    assert np.max(np.abs(tapped - (plain - shifted / 3))) < 1e-3 * plain.max()


# Bad inputs

def test_pulse_with_nan_fails():
    t = time_grid()
    pulse = bump(t, PEAK, 0.05)
    pulse[100] = np.nan
    with pytest.raises(eye.ModelError):
        eye.statistical_eye(t, pulse, eye.Impairments())


def test_pulse_never_positive_fails():
    t = time_grid()
    with pytest.raises(eye.ModelError):
        eye.statistical_eye(t, -bump(t, PEAK, 0.05), eye.Impairments())


def test_negative_jitter_fails():
    t = time_grid()
    with pytest.raises(eye.ModelError):
        eye.statistical_eye(t, bump(t, PEAK, 0.05), eye.Impairments(rj=-1e-12))


# Edge offsets

def test_steps_without_offsets_match_the_pulse_sum():
    t = time_grid()
    pulse = bump(t, PEAK, 0.05) + bump(t, PEAK + UI, -0.01)
    bits = prbs.prbs7(40)
    plain_t, plain = eye.waveform(t, pulse, bits)
    _, stepped = eye.waveform(t, pulse, bits, np.zeros(len(bits)))
    inside = plain_t < plain_t[0] + 40 * UI
    assert np.max(np.abs(stepped[inside] - plain[inside])) < 1e-5


def test_late_edges_move_the_waveform_later():
    t = time_grid()
    pulse = bump(t, PEAK, 0.05)
    bits = prbs.prbs7(40)
    plain_t, plain = eye.waveform(t, pulse, bits)
    _, late = eye.waveform(t, pulse, bits, np.full(len(bits), 30e-12))
    shifted = np.interp(plain_t - 30e-12, plain_t, plain)
    inside = (plain_t > plain_t[0] + 25 * UI) & (plain_t < plain_t[0] + 40 * UI)
    assert np.max(np.abs(late[inside] - shifted[inside])) < 1e-4


def test_edge_offsets_of_the_wrong_length_fail():
    t = time_grid()
    with pytest.raises(eye.ModelError):
        eye.waveform(t, bump(t, PEAK, 0.05), prbs.prbs7(40), np.zeros(39))
