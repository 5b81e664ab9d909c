"""Model against the lane inside each lane bench"""

import numpy as np
import pytest

import lane
from benchlib import BenchError
from model import blocks, compare
from test_lane import SETTINGS, write_lane_run


# Error against the lane

def test_error_known_answer():
    assert compare.error_pct(66.0, 60.0) == pytest.approx(10.0)


def test_error_of_a_model_above_and_below_the_lane():
    assert compare.error_pct(70.2, 55.5) == pytest.approx(26.486, abs=1e-3)
    assert compare.error_pct(55.5, 70.2) == pytest.approx(20.940, abs=1e-3)


@pytest.mark.parametrize("model_mv, lane_mv", [(60.0, 0.0), (60.0, -3.0), (float("nan"), 60.0), (60.0, float("inf"))])
def test_error_of_a_closed_or_garbled_eye_fails(model_mv, lane_mv):
    with pytest.raises(BenchError):
        compare.error_pct(model_mv, lane_mv)


# The de-emphasis code of each profile

def test_profile_k_follows_the_registers():
    assert compare.profile_k("long") == compare.long_k()
    assert compare.profile_k("short") == 0


# Model eye over the lane's own bits

def flat_timing(memory=0.0):
    return {"offsets": {(window, rising): 0.0 for window in range(4) for rising in (False, True)},
            "runs": np.zeros(7), "memory": memory, "rms": 0.0}


def found_blocks(k=15, codes=(49, 47), memory=0.0):
    level = blocks.Levels(k, 0.2, 0.09, 0.4, 45.0, 45.0)
    return {"codes": codes, "k": k, "level": level, "source_ohm": 45.0, "edges": {"emf_edge": 60e-12},
            "timing": flat_timing(memory)}


@pytest.fixture(scope="module")
def lane_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    write_lane_run(folder)
    return lane.analyse(SETTINGS, "long", folder, 2, (49, 47), None)


def test_comparison_prints_the_error(lane_result, capsys):
    lane.print_comparison("long", found_blocks(), lane_result)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    model = float(figures["model_eye_mv"])
    assert 0 < model < 200
    assert float(figures["model_error_pct"]) == pytest.approx(abs(model - 100.0), rel=0.02)
    assert int(figures["first_window"]) == lane_result["first_window"]


def test_word_change_delay_closes_the_model_eye(lane_result):
    link = lane.eye.Link(lane.CHANNELS["long"], compare.TX_PAD_F)
    plain = compare.lane_model_eye(link, found_blocks(), lane_result).height_mv
    late = compare.lane_model_eye(link, found_blocks(memory=60e-12), lane_result).height_mv
    assert late < plain


def test_lane_at_another_k_fails(lane_result):
    with pytest.raises(BenchError, match="k = 15, the block decks at k = 13"):
        compare.lane_model_eye(None, found_blocks(k=13), lane_result)


def test_lane_at_other_codes_fails(lane_result):
    with pytest.raises(BenchError, match="codes"):
        compare.lane_model_eye(None, found_blocks(codes=(50, 47)), lane_result)


# Block decks of a lane bench

def test_lane_blocks_run_one_deck_at_a_time(tmp_path, monkeypatch):
    running, order = [], []

    def deck(name, value):
        def run(*args, **kwargs):
            assert not running, f"{name} started while {running} ran"
            running.append(name)
            order.append(name)
            running.pop()
            return value
        return run

    level = blocks.Levels(0, 0.2, 0.2, 0.2, 44.0, 46.0)
    monkeypatch.setattr(blocks, "regulator_levels", deck("regulator", ({11: {200.0: 0.2}}, None)))
    monkeypatch.setattr(blocks, "driver_levels", deck("levels", ({11: {0: level}}, None)))
    monkeypatch.setattr(blocks, "pad_edges", deck("edge", {"emf_edge": 50e-12}))
    monkeypatch.setattr(blocks, "serialiser_runs", deck("runs", flat_timing()))
    found = compare.lane_blocks({}, "short", (45, 45), 0, tmp_path)
    assert order == ["regulator", "levels", "edge", "runs"]
    assert found["source_ohm"] == pytest.approx(45.0)
    assert (found["k"], found["codes"]) == (0, (45, 45))


def test_one_state_sweeps_two_points(tmp_path):
    assert blocks.sweep_stop(1) == 1
    assert blocks.sweep_stop(4) == 3
    path = tmp_path / "sweep.txt"
    path.write_text(" 0 0.4\n 1 0.39\n")
    assert list(blocks.read_sweep(path, ["v(vs)"], 1)["v(vs)"]) == [0.4]


def test_decks_without_noise_run_no_noise():
    settings = {"corner": "ss_hot", "vdd": 1.14, "header": "h.spice", "netlist": "n.spice"}
    split = blocks.deemph_split(54, 49, 13)
    levels = "\n".join(blocks.levels_deck(settings, [(27, split, 0), (27, split, 1)], {27: 0.4}))
    regulator = "\n".join(blocks.regulator_deck(settings, [27], None, (200.0,)))
    for text in (levels, regulator):
        assert "noise" not in text.split(".control")[1]
        assert "dc vstate 0 1 1" in text
    assert "alter r_load = 106" not in regulator
