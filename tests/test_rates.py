"""Data rates in the model and the lane bench"""

import importlib.util
import pathlib

import numpy as np
import pytest

import benchlib
import lane
from benchlib import UI, BenchError
from model import blocks, compare, eye, prbs, rates
from test_lane import SETTINGS, write_lane_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UI_1G2 = 1 / 1.2e9
UI_0G6 = 1 / 0.6e9


def load_bench():
    # Load by path, because the script shares its name with the model package
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Rate table

def test_rates_give_the_phase_periods():
    assert rates.rate("2g4").ui == pytest.approx(416.667e-12, rel=1e-5)
    assert rates.rate("1g2").ui == pytest.approx(833.333e-12, rel=1e-5)
    assert rates.rate("0g6").ui == pytest.approx(1666.667e-12, rel=1e-5)
    assert [rates.rate(name).scale for name in ("2g4", "1g2", "0g6")] == [1, 2, 4]
    assert [rates.rate(name).suffix for name in ("2g4", "1g2", "0g6")] == ["", "_1g2", "_0g6"]


@pytest.mark.parametrize("name", ["2.4", "1G2", "", "0g3"])
def test_unknown_rate_fails(name):
    with pytest.raises(BenchError):
        rates.rate(name)


# LONG_K of each rate from tx_regs

def test_rate_codes_are_read_from_the_registers():
    print("reading three distinct codes")
    assert rates.long_k_codes(CASES / "model_regs_rates.sv") == {"2g4": 13, "1g2": 7, "0g6": 4}
    assert rates.long_k("1g2", CASES / "model_regs_rates.sv") == 7
    assert rates.long_k("0g6", CASES / "model_regs_rates.sv") == 4


def test_rate_codes_in_another_order_keep_their_names():
    assert rates.long_k_codes(CASES / "model_regs_rates_swapped.sv") == {"2g4": 13, "1g2": 4, "0g6": 7}


def test_the_plain_long_k_parser_ignores_the_rate_codes():
    assert compare.long_k(CASES / "model_regs_rates.sv") == 13
    assert compare.long_k(CASES / "model_regs_rates_swapped.sv") == 13


@pytest.mark.parametrize("name", ["model_regs_rates_missing.sv", "model_regs_rates_twice.sv",
                                  "model_regs_rates_hex.sv", "model_regs_rates_wide.sv",
                                  "model_regs_rates_truncated.sv", "model_regs_k13.sv", "model_regs_none.sv"])
def test_rate_codes_missing_doubled_or_garbled_fail(name):
    print(f"reading {name}")
    with pytest.raises(BenchError):
        rates.long_k_codes(CASES / name)


def test_rate_codes_of_a_missing_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        rates.long_k_codes(tmp_path / "tx_regs.sv")


def test_project_registers_declare_every_rate():
    codes = rates.long_k_codes()
    assert set(codes) == {"2g4", "1g2", "0g6"}
    assert codes["2g4"] == compare.long_k()
    assert compare.profile_k("long", "1g2") == codes["1g2"]
    assert compare.profile_k("long", "0g6") == codes["0g6"]
    assert compare.profile_k("short", "0g6") == 0


# Step limit

def test_step_limit_follows_the_ui():
    assert blocks.step_limit() == pytest.approx(10e-12)
    assert blocks.step_limit(UI_1G2) == pytest.approx(20e-12)
    assert blocks.step_limit(UI_0G6) == pytest.approx(40e-12)
    with pytest.raises(BenchError):
        blocks.step_limit(UI / 2)


# Model at a slower rate

def square_pulse(ui, amplitude=0.1):
    t = np.arange(0, 40e-9, eye.STEP)
    return t, np.where((t >= 1e-9) & (t < 1e-9 + ui), amplitude, 0.0)


@pytest.mark.parametrize("ui", [UI, UI_1G2, UI_0G6])
def test_waveform_places_each_bit_one_ui_apart(ui):
    t, pulse = square_pulse(ui)
    bits = [1, 0, 0, 1, 1, 0]
    out_t, out = eye.waveform(t, pulse, bits, ui=ui)
    centres = 1e-9 + (np.arange(len(bits)) + 0.5) * ui
    assert list(np.interp(centres, out_t, out)) == pytest.approx([0.1, -0.1, -0.1, 0.1, 0.1, -0.1])


def test_deterministic_eye_at_half_rate_is_fully_open():
    t, pulse = square_pulse(UI_1G2)
    bits = np.array(prbs.prbs7(80))
    result = eye.deterministic_eye(t, pulse, bits, 4, 64, edge_offsets=np.zeros(len(bits)), ui=UI_1G2)
    assert result.height_mv == pytest.approx(200.0, abs=1.0)
    assert result.width_ui == pytest.approx(1.0, abs=0.05)
    assert result.phase == pytest.approx(0.5 * UI_1G2, abs=0.05 * UI_1G2)


def test_phase_outside_the_rate_ui_fails():
    t, pulse = square_pulse(UI_1G2)
    bits = np.array(prbs.prbs7(80))
    with pytest.raises(eye.ModelError):
        eye.deterministic_eye(t, pulse, bits, 4, 64, phase=1.2 * UI_1G2, ui=UI_1G2)


def test_cursors_are_one_rate_ui_apart():
    t, pulse = square_pulse(UI)
    samples, numbers = eye.cursors(t, pulse, np.array([0.0]), ui=UI_0G6)
    assert samples[0][numbers == 0] == pytest.approx(0.1)
    assert np.all(samples[0][numbers != 0] == 0)


def test_pulse_response_post_tap_follows_the_ui():
    link = eye.Link(eye.channel.SHORT_CHANNEL, compare.TX_PAD_F)
    for ui in (UI, UI_1G2):
        t, main = link.pulse_response(eye.Driver(1.0, 0.0, 50.0, 20e-12), ui)
        _, post = link.pulse_response(eye.Driver(0.0, 1.0, 50.0, 20e-12), ui)
        # The post tap is the main pulse one UI later
        later = np.interp(t - ui, t, main, left=0.0)
        assert np.max(np.abs(post - later)) < 0.01 * np.max(np.abs(main))
        assert np.max(np.abs(post - main)) > 0.2 * np.max(np.abs(main))


def test_serialiser_fit_at_a_slower_rate_recovers_the_terms():
    bits = prbs.prbs7(prbs.PRBS7_PERIOD)
    windows = {(window, up): 2e-12 * window - (1e-12 if up else 0.0) for window in range(4) for up in (False, True)}
    runs = np.array([3.0, -1.0, -2.0, 0.5, 1.0, -0.5, 0.25]) * 1e-12
    runs -= np.dot(blocks.run_weights(), runs)
    lengths = np.minimum(blocks.run_lengths(bits), 7)
    changed = blocks.word_changes(bits)
    starts = np.array([index for index in range(len(bits)) if bits[index] != bits[index - 1]])
    rising = np.array([bits[index] == 1 for index in starts])
    times = np.array([index * UI_0G6 + windows[(index % 4, bool(bits[index]))] + runs[lengths[index] - 1]
                      + 1.5e-12 * changed[index] for index in starts])
    fit = blocks.fit_serialiser_timing(times, rising, starts, bits, ui=UI_0G6)
    centre = np.mean(list(windows.values()))
    for key, value in windows.items():
        assert fit["offsets"][key] == pytest.approx(value - centre, abs=1e-15)
    assert fit["memory"] == pytest.approx(1.5e-12, abs=1e-15)
    assert fit["rms"] < 1e-15


def mux_waveforms(offsets, ui, start=2e-9):
    """dm and dmb for 0x55AA twice at the rate of ui, each edge moved by its window's offset."""
    bits = [0x55AA >> i & 1 for i in range(16)] * 2
    t = np.arange(0, start + (len(bits) + 2) * ui, 0.5e-12)
    dm = np.zeros_like(t)
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start + index * ui + offsets[(index % 4, bool(bit))]
            dm = dm + np.clip((t - edge) / 40e-12 + 0.5, 0, 1) * (1 if bit else -1)
            level = bit
    return t, {"v(dm)": 1.2 * dm, "v(dmb)": 1.2 * (1 - dm)}


def test_mux_offsets_at_a_slower_rate_recover_each_window():
    offsets = {(window, rising): 1e-12 * (5 * window - (6 if rising else -6))
               for window in range(4) for rising in (False, True)}
    t, columns = mux_waveforms(offsets, UI_0G6)
    found, dm_pp = blocks.edge_offsets(t, columns, 1.2, 1e-9, UI_0G6)
    centre = np.mean(list(offsets.values()))
    for key, value in offsets.items():
        assert found[key] == pytest.approx(value - centre, abs=0.05e-12)
    assert dm_pp == pytest.approx(27e-12 / UI_0G6, abs=0.001)


def test_mux_offsets_at_the_wrong_rate_fail():
    offsets = {(window, rising): 0.0 for window in range(4) for rising in (False, True)}
    t, columns = mux_waveforms(offsets, UI_1G2)
    with pytest.raises(BenchError):
        blocks.edge_offsets(t, columns, 1.2, 1e-9, UI)


def test_mux_deck_settles_as_many_ui_at_every_rate():
    assert blocks.jitter_settle() == blocks.JITTER_SETTLE
    assert blocks.jitter_settle(UI_0G6) == pytest.approx(4 * blocks.JITTER_SETTLE)


def test_window_timing_keeps_the_offsets_without_run_terms():
    bench = load_bench()
    offsets = {(window, rising): 1e-12 * window for window in range(4) for rising in (False, True)}
    timing = bench.window_timing({"offsets": offsets, "dm_pp_ui": 0.01})
    jitter, odds = compare.edge_jitter(timing)
    assert sorted(set(jitter)) == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert sum(odds) == pytest.approx(1.0)


def test_lane_model_eye_refuses_a_lane_at_another_rate():
    found = {"codes": (49, 47), "k": 7, "ui": UI_1G2}
    result = {"codes": (49, 47), "k": 7, "ui": UI}
    with pytest.raises(BenchError):
        compare.lane_model_eye(None, found, result)


# Model bench figures at each rate

def sweep_eyes(heights):
    return {k: eye.StatisticalEye(height, 0.5 + k / 100, np.zeros(1), np.zeros(1), {})
            for k, height in heights.items()}


def test_sweep_prints_the_rate_shortfall(capsys):
    bench = load_bench()
    bench.print_sweep(sweep_eyes({6: 110.0, 7: 112.5, 8: 111.0}), 6, "_1g2")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["long_k_shortfall_1g2_mv"]) == pytest.approx(2.5)
    assert float(figures["sweep_best_k_1g2"]) == 7
    assert float(figures["long_eye_height_1g2_mv"]) == pytest.approx(110.0)
    assert float(figures["timing_margin_1g2_ui"]) == pytest.approx(0.56)
    assert float(figures["sweep_k8_1g2_mv"]) == pytest.approx(111.0)


def test_sweep_shortfall_in_both_orders(capsys):
    bench = load_bench()
    bench.print_sweep(sweep_eyes({8: 111.0, 7: 112.5, 6: 110.0}), 8, "_0g6")
    bench.print_sweep(sweep_eyes({6: 112.5, 7: 110.0, 8: 111.0}), 8, "_1g2")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["long_k_shortfall_0g6_mv"]) == pytest.approx(1.5)
    assert float(figures["long_k_shortfall_1g2_mv"]) == pytest.approx(1.5)
    assert float(figures["sweep_best_k_1g2"]) == 6


def test_sweep_at_2g4_keeps_the_plain_names(capsys):
    bench = load_bench()
    bench.print_sweep(sweep_eyes({12: 61.0, 13: 64.0}), 13)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["long_k_shortfall_mv"]) == 0
    assert "long_eye_height_mv" in figures and "timing_margin_ui" in figures


def test_sweep_without_the_rate_long_k_fails():
    bench = load_bench()
    with pytest.raises(BenchError):
        bench.print_sweep(sweep_eyes({6: 110.0, 7: 112.5}), 9, "_1g2")


# Lane deck at a slower rate

def test_phases_run_at_the_rate():
    lines = benchlib.phase_sources(ui=UI_1G2)
    assert "300 MHz" in lines[0]
    sources = [line for line in lines if line.startswith("vck")]
    assert all(line.endswith(f"{4 * UI_1G2!r})") for line in sources)
    # ck90 rises one UI after ck0, and ck270 falls there too
    assert repr(0.5e-9 + UI_1G2) in sources[1]
    assert repr(0.5e-9 + UI_1G2) in sources[3]


def test_default_phases_stay_at_600_mhz():
    assert benchlib.phase_sources() == benchlib.phase_sources(ui=UI)
    assert "600 MHz" in benchlib.phase_sources()[0]


def test_rate_defines_write_the_rate_long_k():
    assert lane.rate_defines("long", "2g4") == {}
    defines = lane.rate_defines("long", "1g2")
    assert defines == {"PROFILE": 2, "SWING": 27, "DEEMPH": rates.long_k("1g2")}
    with pytest.raises(BenchError):
        lane.rate_defines("short", "0g6")


def lane_deck_at(monkeypatch, ui, stop_after=300e-9):
    written = {}

    def setup(folder, top, wrapper, **kwargs):
        written.update(wrapper)
        return ["* logic"]

    monkeypatch.setattr(lane.cosim, "setup", setup)
    monkeypatch.setattr(lane.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])
    deck = lane.lane_deck({"corner": "ss_hot", "vdd": 1.14}, "long", (52, 49),
                          {"mup": 37, "pup": 15, "mdn": 35, "pdn": 14}, pathlib.Path("."), stop_after,
                          defines=lane.rate_defines("long", "0g6"), ui=ui)
    return deck, written


def test_lane_deck_scales_reset_handover_and_step(monkeypatch):
    deck, written = lane_deck_at(monkeypatch, UI_0G6)
    assert written["HANDOVER_PS"] == round(4 * lane.HANDOVER * 1e12)
    assert written["DEEMPH"] == rates.long_k("0g6") and written["PROFILE"] == 2
    reset = next(line for line in deck if line.startswith("vrst"))
    # Released 2 UI after the phases start, in the first ck90 pulse
    assert "3.833n" in reset and "3.883n" in reset
    tran = next(line for line in deck if line.startswith("tran"))
    assert tran.endswith(" 40p")
    assert f"{300e-9 + 240e-9:.4e}" in tran


def test_lane_deck_at_2g4_keeps_its_reset_and_step(monkeypatch):
    deck, _ = lane_deck_at(monkeypatch, UI)
    assert "vrst rst_src 0 pwl(0 {vdd} 1.333n {vdd} 1.383n 0)" in deck
    assert next(line for line in deck if line.startswith("tran")).endswith(" 10p")


# Lane analysis at a slower rate

def test_analyse_at_1g2_slices_and_counts_at_its_ui(tmp_path):
    print("a made-up lane run at 1.2 Gb/s")
    write_lane_run(tmp_path, t_live=43e-9, ui=UI_1G2)
    result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None, UI_1G2)
    assert (result["bit_errors"], result["bits"]) == (0, 254)
    assert result["t_start"] == pytest.approx(43e-9 + 2 * lane.SETTLING, abs=UI_1G2 / 8)
    assert result["t_stop"] - result["t_start"] == pytest.approx(254 * UI_1G2)
    # 5 mA from 1.2 V at 1.2 Gb/s, twice the energy of a bit at 2.4 Gb/s
    assert result["energy_pj"] == pytest.approx(5.0, rel=1e-3)
    assert result["eye"].height_mv == pytest.approx(100.0, abs=1.0)
    assert result["ui"] == UI_1G2
    assert "latency" not in result


def test_analyse_at_the_wrong_rate_fails(tmp_path):
    write_lane_run(tmp_path, t_live=43e-9, ui=UI_1G2)
    with pytest.raises((BenchError, lane.measure.LockError, lane.measure.WaveformError)):
        result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None, UI)
        assert result["bit_errors"] == 0


# Latency of the idle word

def idle_waves(ui, latency, width_ui=2, edge=20e-9, start_high=False, vdd=1.2):
    t = np.arange(0, edge + latency + 12 * ui, 1e-12)
    period = 16 * ui
    phase = (t - edge) / period % 1
    columns = {"v(wclk)": np.where(phase < 0.5, vdd, 0.0),
               "v(status_4)": np.where(t > edge + 0.2e-9, vdd, 0.0)}
    rise = edge + latency
    high = (t >= rise) & (t < rise + width_ui * ui)
    vdiff = np.where(high | start_high, 0.1, -0.1)
    columns["v(outp)"], columns["v(outn)"] = 0.2 + vdiff / 2, 0.2 - vdiff / 2
    return t, columns


@pytest.mark.parametrize("ui, latency", [(UI, 4.1e-9), (UI_1G2, 7.6e-9), (UI_0G6, 14.9e-9)])
def test_idle_latency_known_answer(ui, latency):
    print(f"latency {latency * 1e9:.1f} ns at a UI of {ui * 1e12:.1f} ps")
    t, columns = idle_waves(ui, latency)
    assert lane.idle_latency(t, columns, 1.2, ui) == pytest.approx(latency, abs=2e-12)


def test_idle_latency_at_the_wrong_rate_fails():
    t, columns = idle_waves(UI_1G2, 7.6e-9)
    with pytest.raises(BenchError, match="UI wide"):
        lane.idle_latency(t, columns, 1.2, UI)


def test_idle_latency_of_a_lone_bit_fails():
    t, columns = idle_waves(UI_1G2, 7.6e-9, width_ui=1)
    with pytest.raises(BenchError, match="UI wide"):
        lane.idle_latency(t, columns, 1.2, UI_1G2)


def test_idle_latency_with_the_pads_high_fails():
    t, columns = idle_waves(UI_1G2, 7.6e-9, start_high=True)
    with pytest.raises(BenchError):
        lane.idle_latency(t, columns, 1.2, UI_1G2)


def test_idle_latency_without_wclk_fails():
    t, columns = idle_waves(UI_1G2, 7.6e-9)
    del columns["v(wclk)"]
    with pytest.raises(BenchError, match="wclk"):
        lane.idle_latency(t, columns, 1.2, UI_1G2)


def test_idle_latency_with_nan_pads_fails():
    t, columns = idle_waves(UI_1G2, 7.6e-9)
    columns["v(outp)"][5000] = np.nan
    with pytest.raises(BenchError):
        lane.idle_latency(t, columns, 1.2, UI_1G2)


def test_run_at_a_slower_rate_builds_its_deck_with_wclk(monkeypatch, tmp_path):
    from test_lane import fake_run
    decks = fake_run(monkeypatch)
    captured = {}
    monkeypatch.setattr(lane, "analyse", lambda *args: captured.setdefault("args", args))
    lane.run({"corner": "ss_hot", "vdd": 1.14}, "long", tmp_path, 2, (52, 49), rate="1g2")
    deck = decks[0]
    assert "* bench phases, 300 MHz, in quadrature from the start" in deck
    wrdata = next(line for line in deck if line.startswith("wrdata"))
    assert wrdata.endswith(" v(wclk)")
    assert captured["args"][6] == pytest.approx(UI_1G2)
    assert captured["args"][7] == lane.LATENCY_WAVES


def test_long_sweep_at_a_slower_rate_opens_wider():
    print("two codes at 2.4 and 0.6 Gb/s on the long channel")
    bench = load_bench()
    levels = {k: blocks.Levels(k, 0.2, 0.2 * (1 - 2 * k / 45), 0.4, 45.0, 45.0) for k in (7, 13)}
    found = {"levels": {27: levels}, "source_ohm": {27: 45.0}, "edges": {"emf_edge": 60e-12}}
    impairments = eye.Impairments(1e-12, 2e-4)
    fast = bench.long_sweep(found, impairments)
    slow = bench.long_sweep(found, impairments, UI_0G6)
    assert sorted(slow) == [7, 13]
    # The channel loses less at 300 MHz, so the eye is taller and k = 7 beats k = 13 there
    assert slow[13].height_mv > fast[13].height_mv
    assert slow[7].height_mv > slow[13].height_mv
    assert fast[13].height_mv > fast[7].height_mv
