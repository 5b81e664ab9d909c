"""Receiver front-end bench"""

import pathlib

import numpy as np
import pytest

import rx_front
from benchlib import PHASE_PERIOD, UI, BenchError
from model import blocks, measure, prbs

CASES = pathlib.Path(__file__).resolve().parent / "cases"
COMMON = 0.19801


# Bench transmitter

def test_emf_levels_take_the_post_tap_from_the_bit_before():
    levels = rx_front.emf_levels([0, 1, 1, 0], 0.28, -0.1)
    assert levels == pytest.approx([-0.18, 0.38, 0.18, -0.38])


def test_emf_levels_refuse_other_symbols():
    with pytest.raises(BenchError, match="0 and 1"):
        rx_front.emf_levels([0, 2, 1], 0.2, 0.0)


def test_emf_points_change_only_at_a_new_level():
    edge = 100e-12
    points = rx_front.emf_points([1, 1, 0, 0, 1], 0.2, 0.0, edge, start=0.0, segments=4)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])

    # Hold the DC level, then one falling and one rising edge of five points each
    assert len(points) == 1 + 2 * 5
    assert np.all(np.diff(times) > 0)
    assert times[1] == pytest.approx(2 * UI)
    assert times[5] == pytest.approx(2 * UI + edge)
    assert values[[0, 5, 6, 10]] == pytest.approx([0.2, -0.2, -0.2, 0.2])
    assert values[3] == pytest.approx(0.0, abs=1e-12)
    assert np.all(np.diff(values[1:6]) < 0) and np.all(np.diff(values[6:]) > 0)


def test_emf_points_refuse_an_edge_over_a_ui():
    with pytest.raises(BenchError, match="not between"):
        rx_front.emf_points([0, 1], 0.2, 0.0, 1.2 * UI)


def test_pwl_sides_sum_to_twice_the_common_mode():
    points = rx_front.emf_points(prbs.prbs7(20), 0.28, -0.1, 80e-12)
    sides = []
    for sign in (1, -1):
        lines = rx_front.pwl_source("v", "node", points, COMMON, sign)
        fields = " ".join(line.lstrip("+") for line in lines[1:-1]).split()
        sides.append(np.array(fields, dtype=float).reshape(-1, 2))
    assert np.array_equal(sides[0][:, 0], sides[1][:, 0])
    assert sides[0][:, 1] + sides[1][:, 1] == pytest.approx(2 * COMMON, abs=2e-6)
    assert lines[0] == "v node 0 pwl(" and lines[-1] == "+ )"


def test_pad_common_mode_of_equal_arrays_is_half_vs():
    level = blocks.Levels(0, 0.2, 0.2, 0.4, 50.0, 50.0)
    assert rx_front.pad_common_mode(level) == pytest.approx(0.2)


def test_pad_common_mode_follows_a_weaker_pull_up():
    # 2 mA through 52 ohm up and 48 ohm down puts the pads 4 mV low
    level = blocks.Levels(0, 0.2, 0.2, 0.4, 52.0, 48.0)
    assert rx_front.pad_common_mode(level) == pytest.approx(0.196)


# Termination code

def test_term_file_gives_the_code_of_50_ohm():
    code, ohms = rx_front.read_term(CASES / "rx_front_term.txt", COMMON)
    assert code == 48
    assert ohms == pytest.approx(50.0, rel=1e-3)


def test_term_file_with_a_code_missing_fails():
    with pytest.raises(BenchError, match="62 points"):
        rx_front.read_term(CASES / "rx_front_term_short.txt", COMMON)


def test_term_file_garbled_fails():
    with pytest.raises(measure.WaveformError, match="non-numeric"):
        rx_front.read_term(CASES / "rx_front_term_garbled.txt", COMMON)


def test_term_file_missing_fails():
    with pytest.raises(FileNotFoundError):
        rx_front.read_term(CASES / "rx_front_term_absent.txt", COMMON)


def test_nearest_code_skips_codes_with_no_current():
    codes = np.arange(1, 64)
    current = 2 * rx_front.TERM_STEP * codes / (100.0 * 40)
    current[39] = 0.0
    code, ohms = rx_front.nearest_code(-current, current, np.full(63, COMMON), COMMON)
    assert code in (39, 41)
    assert ohms == pytest.approx(50.0 * 40 / code)


def test_nearest_code_without_current_fails():
    with pytest.raises(BenchError, match="no termination code"):
        rx_front.nearest_code(np.zeros(63), np.zeros(63), np.full(63, COMMON), COMMON)


# Decisions and alignment

def sampler_waves(bits, first, vdd=1.2, stuck=None):
    """q and qb of four ideal samplers that take bit k at first + k UI and hold it for 4 UI."""
    t = np.arange(0, first + (len(bits) + 8) * UI, 5e-12)
    columns = {}
    for index in range(4):
        q = np.zeros_like(t)
        for bit in range(index, len(bits), 4):
            held = (t >= first + bit * UI + 0.5 * UI) & (t < first + (bit + 4) * UI + 0.5 * UI)
            q[held] = vdd * bits[bit]
        columns[f"v(q{index})"] = q
        columns[f"v(qb{index})"] = vdd - q
    if stuck is not None:
        columns[f"v(q{stuck})"] = np.full_like(t, vdd / 2)
    return t, columns


def test_decisions_interleave_the_four_samplers():
    bits = np.array(prbs.prbs7(40), dtype=np.uint8)
    t, columns = sampler_waves(bits, 2e-9)
    found, times = rx_front.decisions(t, columns, 1.2, 2e-9, 36)
    assert np.array_equal(found, bits[:36])
    assert times[1] - times[0] == pytest.approx(UI)


def test_decisions_fail_on_a_sampler_between_rails():
    bits = np.array(prbs.prbs7(40), dtype=np.uint8)
    t, columns = sampler_waves(bits, 2e-9, stuck=2)
    with pytest.raises(BenchError, match="sampler 2"):
        rx_front.decisions(t, columns, 1.2, 2e-9, 36)


def test_decisions_fail_past_the_run():
    bits = np.array(prbs.prbs7(40), dtype=np.uint8)
    t, columns = sampler_waves(bits, 2e-9)
    with pytest.raises(BenchError, match="before the last read"):
        rx_front.decisions(t, columns, 1.2, 2e-9, 46)


def test_compare_sent_counts_one_flipped_bit():
    stream, times = rx_front.sent_bits(300)
    received = stream[40:294].copy()
    received[100] ^= 1
    offset, errors = rx_front.compare_sent(received, times[40:294] + 3e-9, stream, times)
    assert (offset, errors) == (40, 1)


def test_compare_sent_needs_history_before_the_window():
    stream, times = rx_front.sent_bits(300)
    with pytest.raises(BenchError, match="precede"):
        rx_front.compare_sent(stream[5:259], times[5:259] + 1e-9, stream, times)


def test_compare_sent_refuses_bits_from_no_offset():
    stream, times = rx_front.sent_bits(300)
    with pytest.raises(measure.LockError):
        rx_front.compare_sent(1 - stream[40:294], times[40:294] + 3e-9, stream, times)


def test_clock_start_puts_ck0_at_the_decision():
    first = 17.3e-9
    start = rx_front.clock_start(first)
    assert 0.5e-9 <= start < 0.5e-9 + PHASE_PERIOD
    periods = (first - start - rx_front.CLOCK_EDGE / 2) / PHASE_PERIOD
    assert periods == pytest.approx(round(periods))


# Decks

SETTINGS = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
TX = {"main": 0.28, "post": -0.11, "emf_edge": 80e-12, "common": 0.198, "codes": (46, 47), "k": 13}


def test_front_deck_clocks_the_samplers_only_with_a_decision_time():
    bits = prbs.prbs7(64)
    centre_deck, centre_waves = rx_front.front_deck(SETTINGS, "long", TX, 48, bits, 20e-9)
    sample_deck, sample_waves = rx_front.front_deck(SETTINGS, "long", TX, 48, bits, 20e-9, first=17.2e-9)
    assert sum(line.startswith("xsamp") for line in centre_deck) == 4
    assert sum(line.startswith("xsamp") for line in sample_deck) == 4
    assert not any(line.startswith("vck") for line in centre_deck)
    assert sum(line.startswith("vck") for line in sample_deck) == 4
    assert "v(q0)" not in centre_waves and "i(vdd_samp)" in sample_waves


def test_front_deck_holds_the_codes_of_each_block():
    deck, _ = rx_front.front_deck(SETTINGS, "short", TX, 48, prbs.prbs7(64), 20e-9)
    ties = {line.split()[1]: line.split()[2] for line in deck if line.startswith("r_tie_")}
    assert [ties[f"code{bit}"] for bit in range(6)] == ["0", "0", "0", "0", "vdd", "vdd"]
    assert [ties[f"peak{bit}"] for bit in range(2)] == ["vdd", "0"]
    assert [ties[f"trim{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vdd"]
    assert "xchannel outp_tx outn_tx rxp rxn channel_short" in deck
