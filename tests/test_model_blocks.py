"""Model block-simulation and bench helper tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lsim

ROOT = Path(__file__).resolve().parent.parent

# Put the root ahead of bench/, whose model.py would shadow the package
sys.path.insert(0, str(ROOT))

import benchlib  # noqa: E402
from model import blocks, compare, measure, prbs  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = benchlib.UI


def load_bench():
    # Load by path, because the script shares its name with the model package
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# De-emphasis split

def test_split_matches_tx_deemph():
    assert blocks.deemph_split(45, 45, 15) == {"mup": 30, "pup": 15, "mdn": 30, "pdn": 15}
    assert blocks.deemph_split(37, 48, 15) == {"mup": 25, "pup": 12, "mdn": 32, "pdn": 16}
    assert blocks.deemph_split(48, 37, 0) == {"mup": 48, "pup": 0, "mdn": 37, "pdn": 0}
    # Half a leg rounds up: 3 x 45 / 90 = 1.5
    assert blocks.deemph_split(15, 15, 3)["pup"] == 1


def test_code_bits_are_binary_groups():
    bits = blocks.code_bits({"mup": 37, "pup": 12, "mdn": 1, "pdn": 16})
    assert [bits[f"mup{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [bits[f"pup{i}"] for i in range(5)] == [0, 0, 1, 1, 0]
    assert [bits[f"mdn{i}"] for i in range(6)] == [1, 0, 0, 0, 0, 0]
    assert [bits[f"pdn{i}"] for i in range(5)] == [0, 0, 0, 0, 1]


def test_code_bits_refuse_a_code_too_wide():
    with pytest.raises(benchlib.BenchError):
        blocks.code_bits({"mup": 64, "pup": 0, "mdn": 0, "pdn": 0})


# Sweep files

# Loads around each driver

def test_driver_carries_the_lane_loads():
    gates = [f"g{name}p" for name in blocks.GROUPS]
    deck = blocks.driver("p", gates, "outp")
    assert deck[0].split() == ["xdrvp", "vs_drvp", "vss_drvp"] + gates + ["pad_drvp", "tx_drv"]
    assert "r_wire_vsp vs vs_drvp 0.137" in deck
    assert "r_wire_vssp vss_drvp 0 0.137" in deck
    assert "r_wire_padp pad_drvp outp 0.273" in deck
    assert "c_route_padp outp 0 2e-14" in deck
    # 20 um plus 4 um a leg at 0.2 fF/um: 4.8 fF for one leg, 29.6 fF for 32
    routes = {line.split()[1]: float(line.split()[3]) for line in deck if line.startswith("c_route_g")}
    assert len(routes) == 22
    assert routes["gmup0p"] == pytest.approx(4.8e-15)
    assert routes["gmdn5p"] == pytest.approx(29.6e-15)
    assert routes["gpup4p"] == pytest.approx(16.8e-15)


def test_driver_with_static_gates_has_no_gate_routes():
    deck = blocks.driver("n", ["0"] * 22, "outn", routes=False)
    assert not any(line.startswith("c_route_g") for line in deck)
    assert "c_route_padn outn 0 2e-14" in deck


def test_driver_with_a_wrong_gate_count_fails():
    with pytest.raises(benchlib.BenchError, match="22 gates"):
        blocks.driver("p", ["g"] * 21, "outp")


def test_sweep_reads_every_state():
    columns = blocks.read_sweep(CASES / "model_sweep_good.txt", ["v(vs)"], 4)
    assert columns["v(vs)"] == pytest.approx([0.0621, 0.1992, 0.3987, 0.4486])


def test_sweep_with_a_missing_state_fails():
    with pytest.raises(benchlib.BenchError):
        blocks.read_sweep(CASES / "model_sweep_good.txt", ["v(vs)"], 5)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_nan.txt", "model_sweep_missing.txt"])
def test_bad_sweep_file_fails(name):
    with pytest.raises((measure.WaveformError, FileNotFoundError)):
        blocks.read_sweep(CASES / name, ["v(vs)"], 4)


def test_missing_noise_measure_fails():
    log = (CASES / "model_levels_no_noise.log").read_text()
    with pytest.raises(benchlib.BenchError):
        benchlib.measures(log, ["noise_total"])


# Leg resistance

def test_leg_resistance_from_per_leg_current():
    pad = np.linspace(0, 0.4, 81)
    curves = blocks.LegCurves(0.4, pad, (0.4 - pad) / 2400.0, pad / 2200.0)
    assert curves.pullup_ohm(48, 0.3) == pytest.approx(50.0)
    assert curves.pulldown_ohm(44, 0.1) == pytest.approx(50.0)
    assert curves.pullup_ohm(24, 0.2) == pytest.approx(100.0)


def test_leg_with_no_current_fails():
    pad = np.linspace(0, 0.4, 81)
    curves = blocks.LegCurves(0.4, pad, np.zeros_like(pad), pad / 2200.0)
    with pytest.raises(benchlib.BenchError):
        curves.pullup_ohm(48, 0.3)


# Pad edge

@pytest.mark.parametrize("duration", [60e-12, 150e-12])
def test_emf_edge_fit_recovers_a_known_edge(duration):
    t = np.arange(0, 1.5e-9, 0.25e-12)
    _, v, _ = lsim(blocks.pad_network(48.0), blocks.raised_cosine(t - 100e-12, duration), t)
    rise, _ = blocks.edge_times(t, v, 0.0, t[-1], True)
    assert blocks.fit_emf_edge(rise, 48.0) == pytest.approx(duration, rel=0.01)


def test_edge_times_of_a_ramp():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.clip((t - 200e-12) / 100e-12, 0, 1) * 0.3
    rise, middle = blocks.edge_times(t, v, 0.0, t[-1], True)
    assert rise == pytest.approx(60e-12, abs=1e-13)
    assert middle == pytest.approx(250e-12, abs=1e-13)
    with pytest.raises(benchlib.BenchError):
        blocks.edge_times(t, v, 0.0, t[-1], False)


def test_edge_faster_than_the_pads_fails():
    with pytest.raises(benchlib.BenchError):
        blocks.fit_emf_edge(1e-12, 48.0)


# Serialiser timing

def serial_waveforms(offsets, words=2, start=1e-9):
    """dm and dmb for 0x55AA, each edge moved by the offset of its window and direction."""
    bits = [0x55AA >> i & 1 for i in range(16)] * words
    t = np.arange(0, start + (len(bits) + 2) * UI, 0.5e-12)
    dm = np.zeros_like(t)
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start + index * UI + offsets[(index % 4, bool(bit))]
            step = np.clip((t - edge) / 40e-12 + 0.5, 0, 1)
            dm = dm + (step if bit else -step)
            level = bit
    return t, {"v(dm)": 1.2 * dm, "v(dmb)": 1.2 * (1 - dm)}


def test_edge_offsets_recover_each_window():
    offsets = {(window, rising): 1e-12 * (3 * window - (4 if rising else -4))
               for window in range(4) for rising in (False, True)}
    t, columns = serial_waveforms(offsets)
    found, dm_pp = blocks.edge_offsets(t, columns, 1.2, 0.5e-9)
    centre = np.mean(list(offsets.values()))
    assert sorted(found) == sorted(offsets)
    for key, value in offsets.items():
        assert found[key] == pytest.approx(value - centre, abs=0.05e-12)
    assert dm_pp == pytest.approx((max(offsets.values()) - min(offsets.values())) / UI, abs=0.002)


def test_anchor_window_of_the_bench_word():
    # 0x55AA has no edge at bits 0 and 8, and bits 1 and 9 both sit in window 1
    assert blocks.anchor_window(0x55AA) == 1
    with pytest.raises(benchlib.BenchError):
        blocks.anchor_window(0x5555)


def test_too_few_edges_fail():
    offsets = {(window, rising): 0.0 for window in range(4) for rising in (False, True)}
    t, columns = serial_waveforms(offsets, words=1)
    with pytest.raises(benchlib.BenchError):
        blocks.edge_offsets(t, columns, 1.2, 0.5e-9)


# Bench helpers

def test_long_k_is_read_from_the_registers():
    assert compare.long_k(CASES / "model_regs_k13.sv") == 13


@pytest.mark.parametrize("name", ["model_regs_none.sv", "model_regs_twice.sv", "model_regs_missing.sv"])
def test_long_k_missing_or_doubled_fails(name):
    with pytest.raises((benchlib.BenchError, FileNotFoundError)):
        compare.long_k(CASES / name)


def test_best_code_in_both_orders():
    bench = load_bench()
    assert bench.best_code({12: 65.0, 13: 67.5, 14: 66.0}) == 13
    assert bench.best_code({14: 66.0, 13: 67.5, 12: 65.0}) == 13
    assert bench.best_code({3: 10.0, 15: 9.0}) == 3
    assert bench.best_code({3: 9.0, 15: 10.0}) == 15


def test_best_code_takes_the_lowest_on_a_tie():
    bench = load_bench()
    assert bench.best_code({15: 60.0, 11: 60.0, 13: 59.0}) == 11


def test_prbs7_continues_as_the_generator():
    assert list(compare.extend_prbs7(prbs.prbs7(30), 40)) == prbs.prbs7(70)


def test_serialiser_offsets_follow_window_and_direction():
    offsets = {(window, rising): (10 * window + (1 if rising else 2)) * 1e-12
               for window in range(4) for rising in (False, True)}
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1], dtype=np.uint8)
    found = compare.serialiser_offsets(offsets, bits, 1)
    expected = [12, 21, 0, 2, 11, 22, 0, 1]
    assert found == pytest.approx(np.array(expected) * 1e-12)


# Edge delay against run length

def test_run_lengths_count_back_cyclically():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    # Bit 2 follows bits 1, 0 and 7, the run wrapping round the end
    assert list(blocks.run_lengths(bits)) == [1, 2, 3, 1, 1, 1, 2, 3]


def test_run_weights_cover_random_data():
    weights = blocks.run_weights(7)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(0.5)
    assert weights[-1] == pytest.approx(weights[-2])


def pattern_edges(runs, windows, bits, memory=0.0, repeats=2):
    """Crossing times of bits repeated, each edge moved by its window, run and word-change terms."""
    lengths = np.minimum(blocks.run_lengths(bits), len(runs))
    changed = blocks.word_changes(bits)
    times, rising, starts = [], [], []
    for index in range(1, repeats * len(bits)):
        bit, before = bits[index % len(bits)], bits[(index - 1) % len(bits)]
        if bit != before:
            delay = (windows[(index % 4, bool(bit))] + runs[lengths[index % len(bits)] - 1]
                     + memory * changed[index % len(bits)])
            times.append(3e-9 + index * UI + delay)
            rising.append(bool(bit))
            starts.append(index)
    return np.array(times), np.array(rising), np.array(starts)


def known_terms(sign=1):
    runs = sign * np.array([-6.0, 0.0, 2.0, 20.0, 28.0, 33.0, 40.0]) * 1e-12
    runs = runs - np.dot(blocks.run_weights(), runs)
    windows = {(window, rising): 1e-12 * (5 * window - (3 if rising else -3))
               for window in range(4) for rising in (False, True)}
    centre = np.mean(list(windows.values()))
    return runs, windows, {key: value - centre for key, value in windows.items()}


@pytest.mark.parametrize("sign", [1, -1])
def test_serialiser_timing_recovers_known_terms(sign):
    bits = prbs.prbs7(127)
    runs, windows, centred = known_terms(sign)
    times, rising, starts = pattern_edges(runs, windows, bits, memory=sign * 25e-12)
    found = blocks.fit_serialiser_timing(times, rising, starts, bits)
    assert found["runs"] == pytest.approx(runs, abs=0.05e-12)
    assert found["memory"] == pytest.approx(sign * 25e-12, abs=0.05e-12)
    assert found["rms"] < 0.01e-12
    for key, value in centred.items():
        assert found["offsets"][key] == pytest.approx(value, abs=0.05e-12)


def test_serialiser_timing_without_a_word_change_term_fits_it_small():
    bits = prbs.prbs7(127)
    runs, windows, _ = known_terms()
    times, rising, starts = pattern_edges(runs, windows, bits)
    found = blocks.fit_serialiser_timing(times, rising, starts, bits)
    assert abs(found["memory"]) < 0.05e-12
    assert found["runs"] == pytest.approx(runs, abs=0.05e-12)


def test_serialiser_timing_of_garbled_edges_fails():
    bits = prbs.prbs7(127)
    runs, windows, _ = known_terms()
    times, rising, starts = pattern_edges(runs, windows, bits)
    times[10] = np.nan
    with pytest.raises(benchlib.BenchError, match="finite"):
        blocks.fit_serialiser_timing(times, rising, starts, bits)
    with pytest.raises(benchlib.BenchError, match="equal"):
        blocks.fit_serialiser_timing(times[:-1], rising, starts, bits)


def test_word_change_follows_the_run_in_random_data():
    # A run of 3 starts with the edge's own bit one word earlier, a run of 4 or more holds its opposite
    assert blocks.change_odds(3) == 0.0
    assert blocks.change_odds(4) == blocks.change_odds(9) == 1.0
    assert blocks.change_odds(1) == blocks.change_odds(2) == 0.5
    odds = blocks.timing_odds()
    assert sum(odd for *_, odd in odds) == pytest.approx(1.0)
    assert sum(odd for _, changed, odd in odds if changed) == pytest.approx(0.5)


def test_word_change_odds_match_prbs7():
    bits = prbs.prbs7(127)
    lengths = np.minimum(blocks.run_lengths(bits), 7)
    changed = blocks.word_changes(bits)
    edges = np.array(bits) != np.roll(bits, 1)
    for length in range(1, 8):
        share = changed[edges & (lengths == length)].mean()
        assert share == pytest.approx(blocks.change_odds(length))


def test_word_offsets_of_the_mux_word_carry_the_word_change():
    # 0x55AA changes the word bit in half the edges of windows 1 to 3 and in none of window 0
    timing = {"offsets": {(window, rising): 0.0 for window in range(4) for rising in (False, True)},
              "runs": np.zeros(7), "memory": 30e-12}
    offsets = blocks.word_offsets(timing)
    assert sorted(np.round(np.array(list(offsets.values())) * 1e12, 6)) == [-11.25] * 2 + [3.75] * 6
    assert offsets[(0, True)] == offsets[(0, False)] == pytest.approx(-11.25e-12)


def test_worst_difference_in_both_orders():
    first = {(0, True): 1.0, (1, True): -4.0}
    second = {(0, True): 2.0, (1, True): 1.0}
    assert blocks.worst_difference(first, second) == pytest.approx(5.0)
    assert blocks.worst_difference(second, first) == pytest.approx(5.0)
    with pytest.raises(benchlib.BenchError, match="keys"):
        blocks.worst_difference(first, {(0, True): 1.0})


def test_part_of_a_pattern_is_named_when_enough_bits_arrive():
    bits = prbs.prbs7(127)
    t, v = differential_waveform(bits, 64)
    keep = t < 2e-9 + 80 * UI
    times, rising, starts = blocks.edge_starts(t[keep], v[keep], bits, 1e-9, least=64)
    for up, start in zip(rising, starts):
        assert bits[start % 127] == int(up)
        assert bits[(start - 1) % 127] != int(up)
    assert (starts[0] - int(round((times[0] - 2e-9) / UI)) - 64) % 127 == 0
    with pytest.raises(benchlib.BenchError):
        blocks.edge_starts(t[keep], v[keep], bits, 1e-9)


def test_serialiser_timing_needs_every_run_length():
    bits = [0x55AA >> i & 1 for i in range(16)]
    runs = np.zeros(7)
    windows = {(window, rising): 0.0 for window in range(4) for rising in (False, True)}
    times, rising, starts = pattern_edges(runs, windows, bits)
    with pytest.raises(benchlib.BenchError, match="every run"):
        blocks.fit_serialiser_timing(times, rising, starts, bits)


def test_serialiser_timing_that_cannot_separate_the_word_change_fails():
    # Runs of 1 and 2 that all change their word bit leave the word term in the run terms
    bits = [0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1]
    runs = np.zeros(7)
    windows = {(window, rising): 0.0 for window in range(4) for rising in (False, True)}
    times, rising, starts = pattern_edges(runs, windows, bits, repeats=4)
    with pytest.raises(benchlib.BenchError):
        blocks.fit_serialiser_timing(times, rising, starts, bits)


def differential_waveform(bits, shift, flip=None, start=2e-9):
    """Differential voltage for bits from bit shift on, with 30 ps ramps, one bit optionally flipped."""
    sent = [bits[(index + shift) % len(bits)] for index in range(2 * len(bits))]
    if flip is not None:
        sent[flip] ^= 1
    t = np.arange(0, start + (len(sent) + 1) * UI, 1e-12)
    v = np.full_like(t, -0.2 if sent[0] == 0 else 0.2)
    for index in range(1, len(sent)):
        if sent[index] != sent[index - 1]:
            step = np.clip((t - start - index * UI) / 30e-12 + 0.5, 0, 1)
            v += 0.4 * step if sent[index] else -0.4 * step
    return t, v


@pytest.mark.parametrize("shift", [0, 45])
def test_edges_name_the_bit_they_begin(shift):
    bits = prbs.prbs7(127)
    t, v = differential_waveform(bits, shift)
    times, rising, starts = blocks.edge_starts(t, v, bits, 1e-9)
    assert len(times) > 100
    for time, up, start in zip(times, rising, starts):
        assert bits[start % 127] == int(up)
        assert bits[(start - 1) % 127] != int(up)
    index = int(round((times[0] - 2e-9) / UI))
    assert (starts[0] - index - shift) % 127 == 0


def test_bits_that_differ_from_the_pattern_fail():
    bits = prbs.prbs7(127)
    t, v = differential_waveform(bits, 10, flip=150)
    with pytest.raises(benchlib.BenchError):
        blocks.edge_starts(t, v, bits, 1e-9)


def test_serialiser_offsets_add_the_run_delay():
    offsets = {(window, rising): (10 * window + (1 if rising else 2)) * 1e-12
               for window in range(4) for rising in (False, True)}
    runs = np.array([100.0, 200.0, 300.0]) * 1e-12
    bits = np.array([0, 1, 1, 0, 0, 0, 0, 1], dtype=np.uint8)
    found = compare.serialiser_offsets(offsets, bits, 1, runs)
    expected = [112, 121, 0, 202, 0, 0, 0, 301]
    assert found == pytest.approx(np.array(expected) * 1e-12)


def test_serialiser_offsets_add_the_word_change_from_bit_4():
    offsets = {(window, rising): 0.0 for window in range(4) for rising in (False, True)}
    bits = np.array([0, 1, 1, 0, 1, 0, 1, 1, 0, 1], dtype=np.uint8)
    found = compare.serialiser_offsets(offsets, bits, 0, memory=7e-12)
    # Edges at bits 4, 5, 6, 8 and 9 against bits 0, 1, 2, 4 and 5: only bit 6 keeps its word bit
    expected = [0, 0, 0, 0, 7, 7, 0, 0, 7, 7]
    assert found == pytest.approx(np.array(expected) * 1e-12)


def test_edge_jitter_pairs_windows_with_runs():
    jitter = {"offsets": {(0, False): -1e-12, (0, True): 1e-12}, "runs": np.array([-2e-12, 0.0, 6e-12, 9e-12])}
    offsets, odds = compare.edge_jitter(jitter)
    assert sum(odds) == pytest.approx(1.0)
    assert dict(zip(np.round(np.array(offsets) * 1e12, 6), odds))[5.0] == pytest.approx(0.0625)
    assert np.dot(offsets, odds) == pytest.approx(0.875e-12, abs=1e-18)


def test_edge_jitter_adds_the_word_change_with_its_odds():
    jitter = {"offsets": {(0, True): 0.0}, "runs": np.zeros(4), "memory": 10e-12}
    offsets, odds = compare.edge_jitter(jitter)
    table = {}
    for offset, odd in zip(np.round(np.array(offsets) * 1e12, 6), odds):
        table[offset] = table.get(offset, 0.0) + odd
    assert table == {10.0: pytest.approx(0.5), 0.0: pytest.approx(0.5)}


def split_runs(shift, early_range=(7, 82), late_extra=(7, 18)):
    """Edges of both runs decks for every bit slot, as edge_starts would number them."""
    early = np.arange(*early_range)
    late = np.arange(shift + late_extra[0], prbs.PRBS7_PERIOD + late_extra[1])
    delay = 1e-9
    return ((early * UI + delay, early % 2 == 0, early),
            ((late - shift) * UI + delay, late % 2 == 0, late))


def test_merged_runs_keep_each_bit_of_the_period_once():
    shift = blocks.RUN_SPLIT - blocks.RUN_HISTORY
    early, late = split_runs(shift)
    times, rising, starts = blocks.merge_runs(early, late, prbs.PRBS7_PERIOD, shift)
    assert sorted(starts % prbs.PRBS7_PERIOD) == list(range(prbs.PRBS7_PERIOD))
    assert np.allclose(times - starts * UI, 1e-9)
    assert np.array_equal(rising, starts % 2 == 0)


def test_merged_runs_of_a_shift_off_the_word_fail():
    early, late = split_runs(46)
    with pytest.raises(benchlib.BenchError):
        blocks.merge_runs(early, late, prbs.PRBS7_PERIOD, 46)


def test_merged_runs_without_early_edges_fail():
    shift = blocks.RUN_SPLIT - blocks.RUN_HISTORY
    early, late = split_runs(shift, early_range=(70, 82))
    with pytest.raises(benchlib.BenchError):
        blocks.merge_runs(early, late, prbs.PRBS7_PERIOD, shift)
