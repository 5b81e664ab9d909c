"""Latency bench measurements"""

import pathlib

import numpy as np
import pytest

import lane
import latency
from benchlib import UI, WORD_CLOCK, BenchError
from model import compare, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.2
STEP = 5e-12
EDGE = 40e-12
LEVEL = 0.1

# Times of the synthetic run
STATUS_RISE = 4.5e-9
FIRST_WCLK = 4.3e-9
MARK_EDGE = FIRST_WCLK + 3 * WORD_CLOCK
LATENCY = 7.0e-9
STOP = MARK_EDGE + 10e-9
SCLK_PERIOD = WORD_CLOCK / 2


def ramp(t, start, stop, low, high, edge=EDGE):
    """Level that goes from low to high at start and back at stop, with linear edges."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - stop) / edge + 0.5, 0, 1)
    return low + (high - low) * (rise - fall)


def bits_wave(t, first, bits, level=LEVEL):
    """Differential of a bit pattern sent from first, low before and after it."""
    wave = np.full_like(t, -level)
    for index, bit in enumerate(bits):
        if bit:
            wave += ramp(t, first + index * UI, first + (index + 1) * UI, 0, 2 * level)
    return wave


def synthetic_run(latency_s=LATENCY, extra=(), swap=False, stop=STOP, order_ui=0):
    """Waveforms of a lane run: the idle word one latency after the first wclk edge, then zeros and a
    lone bit latency_s after the taking edge, order_ui later than the idle word's path."""
    t = np.arange(0, stop, STEP)
    idle = FIRST_WCLK + latency_s - order_ui * UI
    vdiff = bits_wave(t, idle, [1, 1, 0, 0] * 4)
    vdiff += bits_wave(t, MARK_EDGE + latency_s, [1]) + LEVEL
    for when in extra:
        vdiff += bits_wave(t, when, [1]) + LEVEL
    if swap:
        vdiff = -vdiff
    period = WORD_CLOCK
    wclk = np.zeros_like(t)
    for index in range(int(stop / period) + 1):
        wclk += ramp(t, FIRST_WCLK + index * period, FIRST_WCLK + (index + 0.5) * period, 0, VDD)
    columns = {
        "v(wclk)": wclk,
        "v(mark)": ramp(t, MARK_EDGE - period + 0.6e-9, MARK_EDGE + 0.6e-9, 0, VDD),
        "v(status_4)": ramp(t, STATUS_RISE, 2 * stop, 0, VDD),
        "v(outp)": 0.3 + vdiff / 2,
        "v(outn)": 0.3 - vdiff / 2,
        "v(ser8_0)": ramp(t, MARK_EDGE + 3.7e-9, MARK_EDGE + 3.7e-9 + 2 * SCLK_PERIOD, 0, VDD),
        "v(xlane.q0)": ramp(t, MARK_EDGE + 5.0e-9, MARK_EDGE + 5.0e-9 + 4 * UI, 0, VDD),
        "v(xlane.dm)": ramp(t, MARK_EDGE + 6.5e-9, MARK_EDGE + 6.5e-9 + UI, 0, VDD),
    }
    columns["v(xlane.dmb)"] = VDD - columns["v(xlane.dm)"]
    return t, columns


# Crossings and edges

def test_first_crossing_interpolates():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([-0.1, -0.1, 0.3, -0.1])
    assert latency.first_crossing(t, v, 0.0, 0.0, True, "v") == pytest.approx(1.25e-9)
    assert latency.first_crossing(t, v, 0.0, 0.0, False, "v") == pytest.approx(2.75e-9)


def test_first_crossing_after_a_time():
    t = np.arange(0, 10e-9, 0.1e-9)
    v = np.sin(2 * np.pi * t / 4e-9 + 0.1)
    assert latency.first_crossing(t, v, 0.0, 2e-9, True, "v") == pytest.approx(4e-9 - 0.1 / (2 * np.pi) * 4e-9,
                                                                                abs=2e-12)


def test_first_crossing_missing_fails():
    t = np.arange(0, 5e-9, 0.1e-9)
    with pytest.raises(BenchError, match="never rises"):
        latency.first_crossing(t, np.full_like(t, -0.1), 0.0, 0.0, True, "v")


@pytest.mark.parametrize("v", [[0.0, np.nan, 1.0], [0.0, 1.0]])
def test_garbled_waveform_fails(v):
    with pytest.raises(BenchError, match="not finite|no usable"):
        latency.first_crossing([0.0, 1e-9, 2e-9], v, 0.5, 0.0, True, "v")


def test_time_running_backwards_fails():
    with pytest.raises(BenchError, match="does not increase"):
        latency.first_crossing([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], 0.5, 0.0, True, "v")


def test_last_crossing_before_a_time():
    t = np.arange(0, 10e-9, 0.1e-9)
    v = np.sin(2 * np.pi * t / 4e-9 + 0.1)
    assert latency.last_crossing(t, v, 0.0, 7.5e-9, True, "v") == pytest.approx(4e-9 - 0.1 / (2 * np.pi) * 4e-9,
                                                                                 abs=2e-12)
    with pytest.raises(BenchError, match="never rises"):
        latency.last_crossing(t, v, 0.0, 3e-9, True, "v")


def test_taking_edge_known_answer():
    t, columns = synthetic_run()
    edge = latency.taking_edge(t, columns["v(wclk)"], columns["v(mark)"], VDD)
    assert edge == pytest.approx(MARK_EDGE, abs=1e-12)


def test_taking_edge_without_mark_fails():
    t, columns = synthetic_run()
    with pytest.raises(BenchError, match="no rising wclk edge"):
        latency.taking_edge(t, columns["v(wclk)"], np.zeros_like(t), VDD)


def test_mark_over_two_edges_fails():
    t, columns = synthetic_run()
    mark = ramp(t, MARK_EDGE - WORD_CLOCK + 0.6e-9, MARK_EDGE + WORD_CLOCK + 0.6e-9, 0, VDD)
    with pytest.raises(BenchError, match="2 rising wclk edges"):
        latency.taking_edge(t, columns["v(wclk)"], mark, VDD)


# Lone bit

def lone_bit(width_ui=1.0, level=LEVEL, stop=40e-9, extra=()):
    t = np.arange(0, stop, STEP)
    wave = np.full_like(t, -level)
    wave += ramp(t, 20e-9, 20e-9 + width_ui * UI, 0, 2 * level)
    for when in extra:
        wave += ramp(t, when, when + UI, 0, 2 * level)
    return t, wave


def test_lone_bit_width_known_answer():
    t, wave = lone_bit()
    assert latency.check_pulse(t, wave, 10e-9, 20e-9, 1) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_lone_bit_of_wrong_width_fails(width):
    t, wave = lone_bit(width)
    with pytest.raises(BenchError, match="UI wide"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


def test_second_crossing_after_the_bit_fails():
    t, wave = lone_bit(extra=[22e-9])
    with pytest.raises(BenchError, match="crosses zero again"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


def test_crossing_before_the_bit_fails():
    t, wave = lone_bit(extra=[15e-9])
    with pytest.raises(BenchError, match="crosses zero at"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


def test_weak_differential_fails():
    t, wave = lone_bit(level=0.005)
    with pytest.raises(BenchError, match="above -20 mV|does not reach"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


def test_weak_pulse_fails():
    t = np.arange(0, 40e-9, STEP)
    wave = -LEVEL + ramp(t, 20e-9, 20e-9 + UI, 0, LEVEL + 0.01)
    with pytest.raises(BenchError, match="does not reach 20 mV"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


def test_run_ending_on_the_bit_fails():
    t, wave = lone_bit(stop=20e-9 + 1.5 * UI)
    with pytest.raises(BenchError, match="run ends"):
        latency.check_pulse(t, wave, 10e-9, 20e-9, 1)


# Whole run

def test_run_known_answer():
    t, columns = synthetic_run()
    result = latency.measure_run(t, columns, VDD)
    assert result["edge"] == pytest.approx(MARK_EDGE, abs=1e-12)
    assert result["crossing"] - result["edge"] == pytest.approx(LATENCY, abs=2e-12)
    assert result["idle"] - result["live_edge"] == pytest.approx(LATENCY, abs=2e-12)
    assert result["live_edge"] == pytest.approx(FIRST_WCLK, abs=1e-12)
    assert result["width"] == pytest.approx(1.0, abs=0.01)
    assert result["stages"]["ser8"] == pytest.approx(3.7e-9, abs=2e-12)
    assert result["stages"]["q0"] == pytest.approx(5.0e-9, abs=2e-12)
    assert result["stages"]["dm"] == pytest.approx(6.5e-9, abs=2e-12)


def test_run_short_latency_known_answer():
    t, columns = synthetic_run(latency_s=3.9e-9)
    result = latency.measure_run(t, columns, VDD)
    assert result["crossing"] - result["edge"] == pytest.approx(3.9e-9, abs=2e-12)


@pytest.mark.parametrize("order_ui", [4, 8, -4])
def test_run_with_a_bit_out_of_order_fails(order_ui):
    t, columns = synthetic_run(order_ui=order_ui)
    with pytest.raises(BenchError, match="out of order"):
        latency.measure_run(t, columns, VDD)


def test_run_a_little_off_the_idle_path_passes():
    t, columns = synthetic_run(order_ui=0.2)
    result = latency.measure_run(t, columns, VDD)
    assert result["crossing"] - result["edge"] == pytest.approx(LATENCY, abs=2e-12)


def test_run_with_swapped_pads_fails():
    t, columns = synthetic_run(swap=True)
    with pytest.raises(BenchError):
        latency.measure_run(t, columns, VDD)


def test_run_with_a_stray_bit_ahead_of_the_mark_fails():
    t, columns = synthetic_run(extra=[MARK_EDGE + 3e-9])
    with pytest.raises(BenchError, match="crosses zero again"):
        latency.measure_run(t, columns, VDD)


def test_run_with_the_mark_past_the_stop_fails():
    t, columns = synthetic_run(latency_s=9.8e-9)
    with pytest.raises(BenchError, match="run ends|never falls|never rises"):
        latency.measure_run(t, columns, VDD)


def test_worst_profile_in_both_orders():
    assert latency.worst({"long": 7.1e-9, "short": 6.9e-9}) == 7.1e-9
    assert latency.worst({"long": 6.9e-9, "short": 7.1e-9}) == 7.1e-9


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        latency.worst({})


# Waveform files

def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        latency.measure_file(CASES / "latency_missing.txt", VDD, "long")


@pytest.mark.parametrize("name", ["latency_garbled.txt", "latency_header_only.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.WaveformError):
        latency.measure_file(CASES / name, VDD, "long")


# Profile the logic drives

def logic_levels(t, swing, legs, hs_en=1, bleed=0):
    """Columns of the logic's regulator, high-speed and leg outputs held at fixed levels."""
    columns = {f"v(vs_code_{bit})": np.full_like(t, VDD * (swing >> bit & 1)) for bit in range(5)}
    columns["v(vreg_en)"] = np.full_like(t, VDD)
    columns["v(hs_en)"] = np.full_like(t, VDD * hs_en)
    columns["v(bleed)"] = np.full_like(t, VDD * bleed)
    for name, width in lane.LEG_FIELDS:
        for bit in range(width):
            columns[f"v(leg_{name}_{bit})"] = np.full_like(t, VDD * (legs[name] >> bit & 1))
    return columns


def split(pu, pd, k):
    return {"mup": pu - lane.post_legs(pu, k), "pup": lane.post_legs(pu, k),
            "mdn": pd - lane.post_legs(pd, k), "pdn": lane.post_legs(pd, k)}


def test_long_profile_known_answer():
    t = np.arange(0, 2e-9, STEP)
    k = compare.profile_k("long")
    columns = logic_levels(t, 27, split(46, 44, k))
    assert latency.check_profile(t, columns, VDD, "long", 1e-9) == k


def test_short_profile_known_answer():
    t = np.arange(0, 2e-9, STEP)
    columns = logic_levels(t, 11, split(44, 44, 0))
    assert latency.check_profile(t, columns, VDD, "short", 1e-9) == 0


def test_profiles_swapped_fail():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(BenchError, match="vs_code 11"):
        latency.check_profile(t, logic_levels(t, 11, split(44, 44, 0)), VDD, "long", 1e-9)
    with pytest.raises(BenchError, match="vs_code 27"):
        latency.check_profile(t, logic_levels(t, 27, split(46, 44, compare.profile_k("long"))), VDD, "short",
                              1e-9)


def test_wrong_k_fails():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(BenchError, match="k = 0"):
        latency.check_profile(t, logic_levels(t, 27, split(46, 44, 0)), VDD, "long", 1e-9)


def test_high_speed_off_fails():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(BenchError, match="hs_en 0"):
        latency.check_profile(t, logic_levels(t, 11, split(44, 44, 0), hs_en=0), VDD, "short", 1e-9)


# One deck under KLU

def test_run_simulates_one_klu_deck(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(latency.lane, "model_codes", lambda settings, profile, folder: ((46, 44), 0b10001))
    monkeypatch.setattr(latency.lane, "dry_run", lambda folder, codes, profile: {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13})
    monkeypatch.setattr(latency.lane.cosim, "setup", lambda *args, **kwargs: ["* logic"])
    monkeypatch.setattr(latency.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])
    monkeypatch.setattr(latency.benchlib, "run_ngspice", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(latency, "measure_file", lambda path, vdd, profile: {
        "edge": 1e-8, "crossing": 1.4e-8, "width": 1.0, "k": 13, "simulated": 2.2e-8})
    result = latency.run({"corner": "tt", "vdd": 1.2}, "long", tmp_path, 0.47e-9)
    assert len(decks) == 1
    assert "option klu" in decks[0]
    assert not any(line.startswith(".probe") for line in decks[0])
    assert result["crossing"] - result["edge"] == pytest.approx(4e-9)


def test_run_failure_is_raised(monkeypatch, tmp_path):
    monkeypatch.setattr(latency.lane, "model_codes", lambda settings, profile, folder: ((46, 44), 0b10001))
    monkeypatch.setattr(latency.lane, "dry_run", lambda folder, codes, profile: {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13})
    monkeypatch.setattr(latency.lane.cosim, "setup", lambda *args, **kwargs: ["* logic"])
    monkeypatch.setattr(latency.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])

    def failed(deck, folder, name):
        raise BenchError("ngspice failed on lane.cir (exit 1):\nError: The operating point could not be simulated successfully.")

    monkeypatch.setattr(latency.benchlib, "run_ngspice", failed)
    with pytest.raises(BenchError, match="operating point"):
        latency.run({"corner": "tt", "vdd": 1.2}, "long", tmp_path, 0.47e-9)
